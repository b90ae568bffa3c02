#include "cell/netlist.h"
#include "cell/reduce.h"
#include "core/error.h"
#include "core/text.h"
#include "liberty/grid.h"
#include "timing/calibrate.h"
#include "timing/characterise.h"
#include "timing/delay.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <functional>
#include <limits>

using namespace ec;
using namespace ec::timing;

namespace ec {
int runDelay(const std::vector<std::string>& args);
}

namespace {

cell::CellAnalysis kitCell(const std::string& name)
{
    return cell::analyzeCell(cell::readSubcircuit(cell::kitStdcellPath("spice/sg13g2_stdcell.spice"), name));
}

std::string errorOf(const std::function<void()>& call)
{
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error";
    return "";
}

double above(double value)
{
    return std::nextafter(value, std::numeric_limits<double>::infinity());
}

double below(double value)
{
    return std::nextafter(value, 0.0);
}

}  // namespace

// The ends of both ranges are inside, the next double past either end is warned on its own axis.
TEST(DelayRange, JustPastEachEnd)
{
    liberty::GridSpec grid = liberty::GridSpec::forDrive(2.0);
    double load = 10e-15;
    EXPECT_TRUE(rangeWarnings(kMinSlew, load, grid).empty());
    EXPECT_TRUE(rangeWarnings(kMaxSlew, load, grid).empty());
    EXPECT_TRUE(rangeWarnings(100e-12, grid.loadMin, grid).empty());
    EXPECT_TRUE(rangeWarnings(100e-12, grid.loadMax, grid).empty());

    for (double slew : {below(kMinSlew), above(kMaxSlew)}) {
        auto warnings = rangeWarnings(slew, load, grid);
        ASSERT_EQ(warnings.size(), 1u);
        EXPECT_TRUE(startsWith(warnings[0], "input slew ")) << warnings[0];
    }
    for (double total : {below(grid.loadMin), above(grid.loadMax)}) {
        auto warnings = rangeWarnings(100e-12, total, grid);
        ASSERT_EQ(warnings.size(), 1u);
        EXPECT_TRUE(startsWith(warnings[0], "load C1 + C2 ")) << warnings[0];
    }
    EXPECT_EQ(rangeWarnings(above(kMaxSlew), above(grid.loadMax), grid).size(), 2u);
}

// The factor to the nearer end, on both sides, and a load of zero without one.
TEST(DelayRange, NamesTheAxisAndHowFarOut)
{
    liberty::GridSpec grid = liberty::GridSpec::forDrive(1.0);
    auto slow = rangeWarnings(100e-9, 10e-15, grid);
    ASSERT_EQ(slow.size(), 1u);
    EXPECT_NE(slow[0].find("100 ns lies above the tables' range of 10 ps to 2.6 ns, by a factor of 38.46"),
              std::string::npos)
        << slow[0];
    auto heavy = rangeWarnings(100e-12, 1e-9, grid);
    ASSERT_EQ(heavy.size(), 1u);
    EXPECT_NE(heavy[0].find("1 nF lies above the tables' range of 0.5 fF to 300 fF, by a factor of 3333"),
              std::string::npos)
        << heavy[0];
    auto light = rangeWarnings(1e-12, 0.1e-15, grid);
    ASSERT_EQ(light.size(), 2u);
    EXPECT_NE(light[0].find("1 ps lies below the tables' range of 10 ps to 2.6 ns, by a factor of 10"),
              std::string::npos)
        << light[0];
    EXPECT_NE(light[1].find("by a factor of 5"), std::string::npos) << light[1];
    auto none = rangeWarnings(100e-12, 0.0, grid);
    ASSERT_EQ(none.size(), 1u);
    EXPECT_EQ(none[0].find("factor"), std::string::npos) << none[0];
}

TEST(DelaySide, ParsesAndRefusesRepeatsAndGarbles)
{
    EXPECT_TRUE(parseSideState("-").empty());
    EXPECT_TRUE(parseSideState("none").empty());
    auto state = parseSideState("A2=1,B1=0");
    EXPECT_EQ(state.size(), 2u);
    EXPECT_TRUE(state.at("A2"));
    EXPECT_FALSE(state.at("B1"));
    EXPECT_EQ(formatSideState(state), "A2=1,B1=0");
    EXPECT_EQ(formatSideState({}), "-");

    EXPECT_NE(errorOf([] { parseSideState("A2=1,A2=0"); }).find("A2 is given twice"), std::string::npos);
    EXPECT_NE(errorOf([] { parseSideState("A2=1,A2=1"); }).find("A2 is given twice"), std::string::npos);
    for (const char* garbled : {"", " ", "A2", "A2=2", "=1", "A2=1,", "A2=1=0", "-,A2=1"})
        EXPECT_NE(errorOf([&] { parseSideState(garbled); }).find("expected PIN=0 or PIN=1"), std::string::npos)
            << garbled;
}

// A side state the arc does not have lists the legal ones of that arc and edge.
TEST(DelaySide, UnknownStateListsTheLegalOnes)
{
    cell::CellAnalysis a21oi = kitCell("sg13g2_a21oi_1");
    const cell::Arc& arc = findArc(a21oi, "B1", "Y", Edge::Rise, parseSideState("A1=0,A2=1"));
    EXPECT_EQ(transitionKey("sg13g2_a21oi_1", arc), "sg13g2_a21oi_1/B1:Y/A1=0,A2=1/rise");

    std::string message = errorOf([&] { findArc(a21oi, "B1", "Y", Edge::Rise, parseSideState("A1=1,A2=1")); });
    EXPECT_NE(message.find("A1=0,A2=0; A1=0,A2=1; A1=1,A2=0"), std::string::npos) << message;
    message = errorOf([&] { findArc(a21oi, "A1", "Y", Edge::Fall, {}); });
    EXPECT_NE(message.find("side state - "), std::string::npos) << message;
    EXPECT_NE(message.find("are A2=1,B1=0"), std::string::npos) << message;
    message = errorOf([&] { findArc(a21oi, "C", "Y", Edge::Fall, {}); });
    EXPECT_NE(message.find("its arcs are A1:Y, A2:Y, B1:Y"), std::string::npos) << message;

    cell::CellAnalysis inv = kitCell("sg13g2_inv_1");
    EXPECT_EQ(findArc(inv, "A", "Y", Edge::Fall, {}).input, "A");
    message = errorOf([&] { findArc(inv, "A", "Y", Edge::Fall, parseSideState("B=1")); });
    EXPECT_NE(message.find("are -"), std::string::npos) << message;
}

// The cell's own row at the corner, its row at every corner and the row of the whole corner count;
// a row of another corner or cell does not.
TEST(DelayPending, RowsThatLeaveTheCellOut)
{
    std::string text = "extractcalc:liberty:sg13g2_a21oi_1/ff_1p32V_m40C/present    slew miss\n"
                       "extractcalc:liberty:ss_1p08V_125C/present    corner not run\n"
                       "extractcalc:liberty:sg13g2_nor3_1/*/present    every corner\n"
                       "device:pmos3_1/tt_1p20V_27C    law miss\n";
    auto pending = report::parsePending(text, "list");
    EXPECT_TRUE(unmetRows(pending, "sg13g2_a21oi_1", "tt_1p20V_27C").empty());
    EXPECT_TRUE(unmetRows(pending, "sg13g2_inv_1", "ff_1p32V_m40C").empty());
    auto own = unmetRows(pending, "sg13g2_a21oi_1", "ff_1p32V_m40C");
    ASSERT_EQ(own.size(), 1u);
    EXPECT_EQ(quoteRow("list", own[0]),
              "list line 1, extractcalc:liberty:sg13g2_a21oi_1/ff_1p32V_m40C/present  slew miss");
    auto corner = unmetRows(pending, "sg13g2_inv_1", "ss_1p08V_125C");
    ASSERT_EQ(corner.size(), 1u);
    EXPECT_EQ(corner[0].line, 2);
    EXPECT_EQ(unmetRows(pending, "sg13g2_nor3_1", "ss_1p08V_125C").size(), 2u);
}

// Without --allow-unmet a cell left out at the corner is refused before any model is read, and a
// missing list or a garbled number is an error too.
TEST(DelayPending, RefusedWithoutTheFlag)
{
    std::string folder = temporaryFolder("extractcalc-delay");
    std::string pending = folder + "/pending";
    writeFileAtomic(pending, "extractcalc:liberty:sg13g2_a21oi_1/ff_1p32V_m40C/present    slew miss at p08\n");
    std::vector<std::string> args = {"--corner", "ff_1p32V_m40C", "--cell", "sg13g2_a21oi_1", "--arc", "A1:Y",
                                     "--edge", "rise", "--side", "A2=1,B1=0", "--slew", "100p", "--c1", "5f",
                                     "--pending", pending};
    std::string message = errorOf([&] { runDelay(args); });
    EXPECT_NE(message.find("not signed off at ff_1p32V_m40C: " + pending + " line 1, "
                           "extractcalc:liberty:sg13g2_a21oi_1/ff_1p32V_m40C/present  slew miss at p08"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("--allow-unmet"), std::string::npos) << message;

    args.back() = folder + "/missing";
    EXPECT_NE(errorOf([&] { runDelay(args); }).find("cannot read"), std::string::npos);

    args.back() = pending;
    args[13] = "0x5p";
    EXPECT_NE(errorOf([&] { runDelay(args); }).find("--c1: bad suffix in '0x5p'"), std::string::npos);
    args[13] = "5f";
    args[9] = "A2=1,A2=0";
    EXPECT_NE(errorOf([&] { runDelay(args); }).find("given twice"), std::string::npos);
    std::filesystem::remove_all(folder);
}

// A name outside the covered cells lists them; a covered cell that is not built quotes its row.
TEST(CellList, UnknownAndUnbuiltNames)
{
    std::string folder = temporaryFolder("extractcalc-cells");
    std::string pending = folder + "/pending";
    writeFileAtomic(pending, "extractcalc:liberty:sg13g2_mux2_1/*/present    not built yet: a chain of stages\n");
    EXPECT_EQ(cellList("", pending), builtCells());
    EXPECT_EQ(cellList("sg13g2_inv_1, sg13g2_a21oi_1", pending),
              (std::vector<std::string>{"sg13g2_inv_1", "sg13g2_a21oi_1"}));

    std::string message = errorOf([&] { cellList("sg13g2_inv_1,sg13g2_nokit_1", pending); });
    EXPECT_NE(message.find("unknown cell 'sg13g2_nokit_1'"), std::string::npos) << message;
    for (const std::string& name : cell::coveredCells())
        EXPECT_NE(message.find(name), std::string::npos) << message;
    message = errorOf([&] { cellList("sg13g2_mux2_1", pending); });
    EXPECT_NE(message.find(pending + " line 1, extractcalc:liberty:sg13g2_mux2_1/*/present"), std::string::npos)
        << message;
    EXPECT_NE(errorOf([&] { cellList(",", pending); }).find("no cells named"), std::string::npos);
    EXPECT_NE(errorOf([&] { requireBuilt("inv_1", pending); }).find("unknown cell"), std::string::npos);
    std::filesystem::remove_all(folder);
}
