#include "core/error.h"
#include "parasitics/moments.h"
#include "parasitics/rc_network.h"
#include "parasitics/spef.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

using namespace ec;
using namespace ec::parasitics;

namespace {

const std::string kCases = "tests/cases/spef/";

std::string errorOf(const std::string& path)
{
    try {
        readSpef(path);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

std::string parseError(const std::string& text)
{
    try {
        parseSpef(text, "inline.spef");
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

const std::string kHeader = "*SPEF \"ieee 1481-1999\"\n*DELIMITER :\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n";

}  // namespace

TEST(ParasiticsSpef, ReadsNetsPortsAndDrivers)
{
    Spef spef = readSpef(kCases + "ladder_kohm.spef");
    EXPECT_EQ(spef.design, "nokit_ladder");
    EXPECT_DOUBLE_EQ(spef.ohmsPerUnit, 1e3);
    EXPECT_DOUBLE_EQ(spef.faradsPerUnit, 1e-15);
    ASSERT_EQ(spef.nets.size(), 2u);
    ASSERT_EQ(spef.ports.count("in"), 1u);
    EXPECT_EQ(spef.ports.at("in"), Direction::Input);

    const Net& in = spef.net("in");
    EXPECT_EQ(in.driver, "in");
    EXPECT_EQ(in.sinks, (std::vector<std::string>{"u1:A"}));
    EXPECT_EQ(in.line, 21);

    const Net& wire = spef.net("wire");
    EXPECT_EQ(wire.driver, "u1:Y");
    EXPECT_EQ(wire.sinks, (std::vector<std::string>{"u2:A"}));
    EXPECT_DOUBLE_EQ(wire.total, 35e-15);
    ASSERT_EQ(wire.resistors.size(), 2u);
    EXPECT_EQ(wire.resistors[0].a, "u1:Y");
    EXPECT_EQ(wire.resistors[0].b, "wire:1");
    EXPECT_DOUBLE_EQ(wire.resistors[0].ohms, 2e3);
    ASSERT_EQ(wire.capacitors.size(), 4u);
    EXPECT_TRUE(wire.capacitors[3].coupling);
    EXPECT_EQ(wire.capacitors[3].node, "wire:1");
    EXPECT_EQ(wire.capacitors[3].other, "in:1");

    EXPECT_THROW(spef.net("nokit"), Error);
}

TEST(ParasiticsSpef, KohmFileAndOhmTwinAgree)
{
    Spef kohm = readSpef(kCases + "ladder_kohm.spef");
    Spef ohm = readSpef(kCases + "ladder_ohm.spef");
    ASSERT_EQ(kohm.nets.size(), ohm.nets.size());
    for (size_t n = 0; n < kohm.nets.size(); ++n) {
        const Net& a = kohm.nets[n];
        const Net& b = ohm.nets[n];
        EXPECT_EQ(a.name, b.name);
        EXPECT_DOUBLE_EQ(a.total, b.total);
        ASSERT_EQ(a.resistors.size(), b.resistors.size());
        for (size_t i = 0; i < a.resistors.size(); ++i)
            EXPECT_DOUBLE_EQ(a.resistors[i].ohms, b.resistors[i].ohms) << a.name << " R" << i + 1;
        ASSERT_EQ(a.capacitors.size(), b.capacitors.size());
        for (size_t i = 0; i < a.capacitors.size(); ++i)
            EXPECT_DOUBLE_EQ(a.capacitors[i].farads, b.capacitors[i].farads) << a.name << " C" << i + 1;

        timing::PiLoad piA = piModel(computeMoments(buildNetwork(a)).admittance, a.name);
        timing::PiLoad piB = piModel(computeMoments(buildNetwork(b)).admittance, b.name);
        EXPECT_DOUBLE_EQ(piA.c1, piB.c1) << a.name;
        EXPECT_DOUBLE_EQ(piA.r, piB.r) << a.name;
        EXPECT_DOUBLE_EQ(piA.c2, piB.c2) << a.name;
    }
}

// Net wire of ladder_kohm.spef, with R given as 2 and 3 under *R_UNIT 1 KOHM:
//   driver u1:Y 5 fF, R1 = 2 kOhm, wire:1 18 fF + 2 fF coupling = 20 fF, R2 = 3 kOhm, u2:A 10 fF.
// Through R2: y1 = 10f, y2 = -3e3 (10f)^2 = -3e-25, y3 = (3e3)^2 (10f)^3 = 9e-36.
// Add 20 fF and pass R1: y2 = -3e-25 - 2e3 (30f)^2 = -2.1e-24,
//   y3 = 9e-36 + 2 (2e3)(30f)(3e-25) + (2e3)^2 (30f)^3 = 9e-36 + 3.6e-35 + 1.08e-34 = 1.53e-34.
// Add 5 fF: y1 = 35 fF.
// C2 = (2.1e-24)^2 / 1.53e-34 = 28.8235294 fF, C1 = 35 - 28.8235294 = 6.1764706 fF,
// R = (1.53e-34)^2 / (2.1e-24)^3 = 2527.69679 ohm.
// Sink u2:A: m1 = -(2e3 * 30f + 3e3 * 10f) = -90 ps,
//   m2 = 2e3 (20f * 60p + 10f * 90p) + 3e3 (10f * 90p) = 4.2e-21 + 2.7e-21 = 6.9e-21 s^2.
TEST(ParasiticsSpef, PiOfKohmFileByHand)
{
    Spef spef = readSpef(kCases + "ladder_kohm.spef");
    NetMoments moments = computeMoments(buildNetwork(spef.net("wire")));
    EXPECT_TRUE(moments.tree);
    EXPECT_NEAR(moments.admittance.y1, 35e-15, 35e-15 * 1e-12);
    EXPECT_NEAR(moments.admittance.y2, -2.1e-24, 2.1e-24 * 1e-12);
    EXPECT_NEAR(moments.admittance.y3, 1.53e-34, 1.53e-34 * 1e-12);

    timing::PiLoad pi = piModel(moments.admittance, "wire");
    EXPECT_NEAR(pi.c2, 4.41e-48 / 1.53e-34, 1e-27);
    EXPECT_NEAR(pi.c1, 35e-15 - 4.41e-48 / 1.53e-34, 1e-27);
    EXPECT_NEAR(pi.r, 2527.69679, 1e-5);
    EXPECT_NEAR(pi.c2, 28.8235294e-15, 1e-22);
    EXPECT_NEAR(pi.c1, 6.1764706e-15, 1e-22);

    ASSERT_EQ(moments.sinks.size(), 1u);
    EXPECT_EQ(moments.sinks[0].pin, "u2:A");
    EXPECT_NEAR(moments.sinks[0].m1, -90e-12, 90e-12 * 1e-12);
    EXPECT_NEAR(moments.sinks[0].m2, 6.9e-21, 6.9e-21 * 1e-12);
}

TEST(ParasiticsSpef, ErrorCasesNameFileAndLine)
{
    struct Case {
        std::string file;
        int line;
        std::string message;
    };
    const Case cases[] = {
        {"missing_r_unit", 10, "no *R_UNIT"},
        {"missing_c_unit", 10, "no *C_UNIT"},
        {"unknown_unit", 9, "unknown unit 'MOHM'"},
        {"garbled_number", 25, "bad number '1,5'"},
        {"unparsed_line", 20, "line does not parse"},
        {"undefined_index", 20, "name map index *9 is not defined"},
        {"no_driver", 17, "net wire has no driver"},
        {"two_drivers", 17, "net wire has 2 drivers: u1:Y u2:A"},
        {"foreign_node", 25, "resistor node other:1 is not of net wire"},
    };
    for (const Case& c : cases) {
        std::string path = kCases + c.file + ".spef";
        std::string error = errorOf(path);
        EXPECT_NE(error.find(path + ":" + std::to_string(c.line) + ": "), std::string::npos) << error;
        EXPECT_NE(error.find(c.message), std::string::npos) << error;
    }
}

TEST(ParasiticsSpef, MissingFileFails)
{
    EXPECT_NE(errorOf(kCases + "none.spef").find("cannot read"), std::string::npos);
}

TEST(ParasiticsSpef, ScaleNumberBeforeUnit)
{
    std::string text = "*C_UNIT 10 FF\n*R_UNIT 0.5 KOHM\n*D_NET n 1\n*CONN\n*I a:Y O\n*CAP\n1 n:1 1\n*RES\n1 a:Y n:1 4\n*END\n";
    Spef spef = parseSpef(text, "inline.spef");
    EXPECT_DOUBLE_EQ(spef.net("n").total, 10e-15);
    EXPECT_DOUBLE_EQ(spef.net("n").resistors[0].ohms, 2e3);
}

TEST(ParasiticsSpef, GroundedAndCouplingCapacitorsStayOnTheirNet)
{
    std::string nets = "*D_NET a 2\n*CONN\n*I x:Y O\n*CAP\n1 a:1 1\n2 b:1 a:1 1\n*RES\n1 x:Y a:1 10\n*END\n";
    Spef spef = parseSpef(kHeader + nets, "inline.spef");
    const Net& net = spef.net("a");
    EXPECT_FALSE(net.capacitors[0].coupling);
    EXPECT_TRUE(net.capacitors[1].coupling);
    EXPECT_EQ(net.capacitors[1].node, "a:1");
    EXPECT_EQ(net.capacitors[1].other, "b:1");
    RcNetwork network = buildNetwork(net);
    EXPECT_DOUBLE_EQ(network.grounded[network.nodeOf.at("a:1")], 2e-15);

    std::string grounded = "*D_NET a 2\n*CONN\n*I x:Y O\n*CAP\n1 b:1 1\n*END\n";
    EXPECT_NE(parseError(kHeader + grounded).find("inline.spef:9: capacitor node b:1 is not of net a"),
              std::string::npos);
    std::string neither = "*D_NET a 2\n*CONN\n*I x:Y O\n*CAP\n1 b:1 c:1 1\n*END\n";
    EXPECT_NE(parseError(kHeader + neither).find("inline.spef:9: capacitor between b:1 and c:1"), std::string::npos);
}

TEST(ParasiticsSpef, InputPortDrivesAndOutputPortSinks)
{
    std::string text = kHeader + "*PORTS\nin I\nout O\n*D_NET in 0\n*CONN\n*P in I\n*I u:A I\n*END\n"
                                 "*D_NET out 0\n*CONN\n*I u:Y O\n*P out O\n*END\n";
    Spef spef = parseSpef(text, "inline.spef");
    EXPECT_EQ(spef.net("in").driver, "in");
    EXPECT_EQ(spef.net("out").driver, "u:Y");
    EXPECT_EQ(spef.net("out").sinks, (std::vector<std::string>{"out"}));
}

TEST(ParasiticsSpef, MoreMalformedInputFails)
{
    const std::string net = "*D_NET n 1\n*CONN\n*I u:Y O\n*CAP\n1 n:1 1\n*END\n";
    struct Case {
        std::string text;
        std::string message;
    };
    const Case cases[] = {
        {"*C_UNIT 1 NF\n*R_UNIT 1 OHM\n" + net, "inline.spef:1: unknown unit 'NF'"},
        {"*C_UNIT 0 FF\n*R_UNIT 1 OHM\n" + net, "inline.spef:1: *C_UNIT scale 0 is not positive"},
        {"*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*R_UNIT 1 KOHM\n" + net, "inline.spef:3: second *R_UNIT"},
        {"*C_UNIT 1 FF\n", "inline.spef:1: no *R_UNIT"},
        {kHeader + "*D_NET n 1\n*CONN\n*I u:Y O\n*CAP\n1 n:1 -1\n*END\n", "inline.spef:9: negative capacitance"},
        {kHeader + "*D_NET n 1\n*CONN\n*I u:Y O\n*RES\n1 u:Y n:1 -1\n*END\n", "inline.spef:9: negative resistance"},
        {kHeader + "*D_NET n 1\n*CONN\n*I u:Y O *L 2\n*END\n", "inline.spef:7: attribute '*L' is not read"},
        {kHeader + "*D_NET n 1\n*CONN\n*I u:Y X\n*END\n", "inline.spef:7: unknown direction 'X'"},
        {kHeader + "*D_NET n 1\n*CONN\n*I uY O\n*END\n", "inline.spef:7: pin uY lacks an instance"},
        {kHeader + "*D_NET n 1\n*CONN\n*P in I\n*END\n", "inline.spef:7: port in is not in *PORTS"},
        {kHeader + "*D_NET n 1\n*CONN\n*I u:Y O\n", "inline.spef:5: net n has no *END"},
        {kHeader + "*D_NET n 1\n*CONN\n*I u:Y O\n*D_NET m 1\n", "inline.spef:8: *D_NET inside net n"},
        {kHeader + net + net, "inline.spef:11: net n listed twice"},
        {kHeader + "*NAME_MAP\n*1 n\n*1 m\n", "inline.spef:7: name map index *1 defined twice"},
        {kHeader + "*D_NET n 1\n*RES\n1 n:1 n:2 1\n*CONN\n*END\n", "inline.spef:8: unexpected *CONN"},
        {kHeader + "*D_NET n 1\n*CONN\n*I u:Y O\n*RES\n1 n:1 n:2\n*END\n", "inline.spef:9: resistor needs"},
        {kHeader + "*D_NET n 1\n*CONN\n*I u:Y O\n*RES\nx n:1 n:2 1\n*END\n", "inline.spef:9: bad index 'x'"},
        {kHeader + "*D_NET n 1\n*SECTION\n*END\n", "inline.spef:6: unexpected *SECTION"},
        {kHeader + net + "*T_UNIT 1 NS\n", "inline.spef:11: *T_UNIT after the header"},
    };
    for (const Case& c : cases)
        EXPECT_NE(parseError(c.text).find(c.message), std::string::npos)
            << "expected " << c.message << ", got " << parseError(c.text);
}

TEST(ParasiticsSpef, TotalJustInsideOnePercentOfCapSumReads)
{
    Spef spef = readSpef(kCases + "total_just_inside.spef");
    const Net& wire = spef.net("wire");
    EXPECT_DOUBLE_EQ(wire.total, 100.99e-15);
    ASSERT_EQ(wire.capacitors.size(), 5u);
    EXPECT_TRUE(wire.capacitors[3].coupling);
    EXPECT_FALSE(wire.capacitors[4].coupling);
}

TEST(ParasiticsSpef, TotalJustPastOnePercentOfCapSumFails)
{
    std::string path = kCases + "total_just_past.spef";
    std::string error = errorOf(path);
    EXPECT_NE(error.find(path + ":17: net wire: *D_NET total 101.01 fF differs from the 100 fF sum of its *CAP"),
              std::string::npos)
        << error;
}

// A total below the sum, and a net with a total but no *CAP at all
TEST(ParasiticsSpef, TotalBelowCapSumAndMissingCapSection)
{
    auto net = [](const std::string& total) {
        return kHeader + "*D_NET n " + total + "\n*CONN\n*I u:Y O\n*CAP\n1 n:1 60\n2 n:1 m:1 40\n*END\n";
    };
    EXPECT_DOUBLE_EQ(parseSpef(net("99.01"), "inline.spef").net("n").total, 99.01e-15);
    EXPECT_NE(parseError(net("98.99")).find("inline.spef:5: net n: *D_NET total 98.99 fF differs from the 100 fF"),
              std::string::npos)
        << parseError(net("98.99"));

    std::string bare = kHeader + "*D_NET n 1\n*CONN\n*I u:Y O\n*END\n";
    EXPECT_NE(parseError(bare).find("inline.spef:5: net n: *D_NET total 1 fF differs from the 0 fF sum"),
              std::string::npos)
        << parseError(bare);
}

TEST(ParasiticsSpef, EmptyFileFails)
{
    std::string path = kCases + "empty.spef";
    EXPECT_EQ(errorOf(path), path + ": the file is empty");
    EXPECT_EQ(parseError(" \n\t\r\n"), "inline.spef: the file is empty");
}

// The loads that the unseen gate reads, and the ladders above
TEST(ParasiticsSpef, EveryCommittedLoadReads)
{
    std::vector<std::string> paths = {kCases + "ladder_kohm.spef", kCases + "ladder_ohm.spef",
                                      kCases + "total_just_inside.spef"};
    size_t unseen = 0;
    for (const auto& entry : std::filesystem::directory_iterator("tests/cases/unseen"))
        if (entry.path().extension() == ".spef") {
            paths.push_back(entry.path().string());
            ++unseen;
        }
    EXPECT_GT(unseen, 0u) << "no SPEF under tests/cases/unseen";
    for (const std::string& path : paths)
        EXPECT_EQ(errorOf(path), "no error");
}
