#include "core/corner.h"
#include "core/error.h"
#include "core/text.h"
#include "device/model_file.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace ec;
using namespace ec::device;

namespace {

DeviceModel sampleModel()
{
    DeviceModel model;
    model.corner = "tt_1p20V_27C";
    model.kitStamp = "0123abcd";
    DeviceKind nmos;
    nmos.name = "nmos";
    nmos.law.vth = 0.41;
    nmos.law.b = 2.5e-4;
    nmos.capacitance.gatePerArea = 8e-3;
    DeviceKind pmos = nmos;
    pmos.name = "pmos";
    pmos.type = Type::Pmos;
    pmos.law.vth = 0.37;
    model.kinds = {nmos, pmos};
    return model;
}

std::vector<std::string> sampleLines()
{
    return split(formatModelFile(sampleModel(), "extractcalc extract --corner tt_1p20V_27C"), '\n');
}

std::string join(const std::vector<std::string>& lines)
{
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

// index of the line that starts with `prefix`
size_t lineOf(const std::vector<std::string>& lines, const std::string& prefix)
{
    for (size_t i = 0; i < lines.size(); ++i)
        if (startsWith(lines[i], prefix))
            return i;
    ADD_FAILURE() << "no line " << prefix;
    return 0;
}

std::string failureOf(const std::string& text)
{
    try {
        parseModelFile(text, "sample.model");
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(DeviceModelFile, RoundTrip)
{
    DeviceModel model = parseModelFile(join(sampleLines()), "sample.model");
    EXPECT_EQ(model.corner, "tt_1p20V_27C");
    EXPECT_EQ(model.kitStamp, "0123abcd");
    ASSERT_EQ(model.kinds.size(), 2u);
    EXPECT_EQ(model.kind("pmos").type, Type::Pmos);
    EXPECT_DOUBLE_EQ(model.kind("nmos").law.vth, 0.41);
    EXPECT_DOUBLE_EQ(model.kind("nmos").law.b, 2.5e-4);
    EXPECT_DOUBLE_EQ(model.kind("pmos").law.vth, 0.37);
    EXPECT_DOUBLE_EQ(model.kind("nmos").capacitance.gatePerArea, 8e-3);
    EXPECT_THROW(model.kind("nokind"), Error);
}

TEST(DeviceModelFile, MissingParameter)
{
    std::vector<std::string> lines = sampleLines();
    lines.erase(lines.begin() + lineOf(lines, "pmos.theta "));
    std::string message = failureOf(join(lines));
    EXPECT_NE(message.find("sample.model:"), std::string::npos) << message;
    EXPECT_NE(message.find("pmos.theta"), std::string::npos) << message;
}

// A file written before the lateral term has no line for it, which must not read as zero
TEST(DeviceModelFile, MissingLateralTerm)
{
    std::vector<std::string> lines = sampleLines();
    lines.erase(lines.begin() + lineOf(lines, "nmos.theta_lateral "));
    std::string message = failureOf(join(lines));
    EXPECT_NE(message.find("lacks nmos.theta_lateral"), std::string::npos) << message;
    EXPECT_EQ(message.find("theta_lateral_length"), std::string::npos) << message;
}

// A file written before the stack terms has no lines for them, which must not read as zero
TEST(DeviceModelFile, MissingStackTerm)
{
    for (const char* name : {"series", "series_length", "series_width", "ceiling_inverse", "ceiling_length",
                             "ceiling_slope", "ceiling_sharpness", "shield"}) {
        std::vector<std::string> lines = sampleLines();
        lines.erase(lines.begin() + lineOf(lines, std::string("pmos.") + name + " "));
        std::string message = failureOf(join(lines));
        EXPECT_NE(message.find(std::string("lacks pmos.") + name), std::string::npos) << message;
    }
}

TEST(DeviceModelFile, StackTermsRoundTrip)
{
    DeviceModel model = sampleModel();
    CurrentLaw& law = model.kinds.front().law;
    law.series = 1.25;
    law.seriesLength = -0.5;
    law.seriesWidth = 0.125;
    law.ceilingInverse = 3.5;
    law.ceilingLength = 0.25;
    law.ceilingSlope = -0.0625;
    law.ceilingSharpness = 1.75;
    law.shield = 2.5;
    DeviceModel again = parseModelFile(formatModelFile(model, "extractcalc extract"), "sample.model");
    const CurrentLaw& read = again.kind("nmos").law;
    EXPECT_EQ(read.series, 1.25);
    EXPECT_EQ(read.seriesLength, -0.5);
    EXPECT_EQ(read.seriesWidth, 0.125);
    EXPECT_EQ(read.ceilingInverse, 3.5);
    EXPECT_EQ(read.ceilingLength, 0.25);
    EXPECT_EQ(read.ceilingSlope, -0.0625);
    EXPECT_EQ(read.ceilingSharpness, 1.75);
    EXPECT_EQ(read.shield, 2.5);

    std::vector<std::string> lines = split(formatModelFile(model, "extractcalc extract"), '\n');
    size_t at = lineOf(lines, "nmos.series ");
    lines[at] = "nmos.series 1.25 V";
    std::string message = failureOf(join(lines));
    EXPECT_NE(message.find("sample.model:" + std::to_string(at + 1) + ":"), std::string::npos) << message;
    EXPECT_NE(message.find("unit"), std::string::npos) << message;
}

TEST(DeviceModelFile, GarbledNumber)
{
    std::vector<std::string> lines = sampleLines();
    size_t at = lineOf(lines, "nmos.vth ");
    lines[at] = "nmos.vth 0.4.1 V";
    std::string message = failureOf(join(lines));
    EXPECT_NE(message.find("sample.model:" + std::to_string(at + 1) + ":"), std::string::npos) << message;
}

TEST(DeviceModelFile, WrongUnit)
{
    std::vector<std::string> lines = sampleLines();
    size_t at = lineOf(lines, "nmos.cgate ");
    lines[at] = "nmos.cgate 0.008 F/m";
    std::string message = failureOf(join(lines));
    EXPECT_NE(message.find("sample.model:" + std::to_string(at + 1) + ":"), std::string::npos) << message;
    EXPECT_NE(message.find("unit"), std::string::npos) << message;
}

TEST(DeviceModelFile, UnknownName)
{
    std::vector<std::string> lines = sampleLines();
    size_t at = lineOf(lines, "nmos.b ");
    lines.insert(lines.begin() + at, "nmos.beta 1e-4 A/V^n");
    std::string message = failureOf(join(lines));
    EXPECT_NE(message.find("sample.model:" + std::to_string(at + 1) + ":"), std::string::npos) << message;
    EXPECT_NE(message.find("nmos.beta"), std::string::npos) << message;
}

TEST(DeviceModelFile, MissingFile)
{
    EXPECT_THROW(readModelFile("tests/cases/no_such.model"), Error);
}

namespace {

DeviceModel stackModel()
{
    DeviceModel model = sampleModel();
    DeviceKind stack = model.kinds.front();
    stack.name = "nmos2_1";
    stack.law.vth = 0.47;
    stack.capacitance = CapacitanceModel();
    model.kinds.push_back(stack);
    model.codeHash = "feed0123";
    return model;
}

}  // namespace

// A stack kind carries its law only; its charge comes from its devices' own kinds.
TEST(DeviceModelFile, StackKindCarriesTheLawOnly)
{
    std::string text = formatModelFile(stackModel(), "extractcalc extract");
    EXPECT_EQ(text.find("nmos2_1.cgate"), std::string::npos);
    DeviceModel model = parseModelFile(text, "sample.model");
    EXPECT_EQ(model.codeHash, "feed0123");
    EXPECT_DOUBLE_EQ(model.kind("nmos2_1").law.vth, 0.47);
    EXPECT_EQ(model.kind("nmos2_1").type, Type::Nmos);

    std::vector<std::string> lines = split(text, '\n');
    size_t at = lineOf(lines, "nmos2_1.vth ");
    lines.insert(lines.begin() + at, "nmos2_1.cgate 0.008 F/m^2");
    std::string message = failureOf(join(lines));
    EXPECT_NE(message.find("sample.model:" + std::to_string(at + 1) + ":"), std::string::npos) << message;

    lines = split(text, '\n');
    lines[lineOf(lines, "nmos2_1.vth ")] = "nmos2_3.vth 0.47 V";
    message = failureOf(join(lines));
    EXPECT_NE(message.find("no switching position"), std::string::npos) << message;
}

// A kind the cells need and the model lacks is an error that names the file and its last line.
TEST(DeviceModelFile, LackingAKindNamesFileAndLine)
{
    std::string text = formatModelFile(stackModel(), "extractcalc extract");
    DeviceModel model = parseModelFile(text, "sample.model");
    EXPECT_EQ(missingKinds(model, {"nmos", "nmos2_1"}), std::vector<std::string>{});
    EXPECT_EQ(missingKinds(model, {"pmos2_2", "nmos", "pmos3_1"}), (std::vector<std::string>{"pmos2_2", "pmos3_1"}));
    try {
        model.kind("pmos2_2");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::string expected = "sample.model:" + std::to_string(split(text, '\n').size()) + ":";
        EXPECT_NE(std::string(error.what()).find(expected), std::string::npos) << error.what();
    }
}

// A kind whose playback missed when the file was written is named in the header with its figure,
// so the playback of the committed file can run it on every gate row.
TEST(DeviceModelFile, MissedKindsInTheHeader)
{
    DeviceModel model = sampleModel();
    model.missed["pmos"] = "1.099 of the bound (+3.30% of Id) at w=0.55u l=0.13u vgs=0.66 vds=0.06";
    std::string text = formatModelFile(model, "extractcalc extract --corner tt_1p20V_27C");
    EXPECT_NE(text.find("# missed pmos 1.099 of the bound (+3.30% of Id) at w=0.55u"), std::string::npos);
    DeviceModel again = parseModelFile(text, "sample.model");
    EXPECT_EQ(again.missed, model.missed);
    EXPECT_TRUE(parseModelFile(join(sampleLines()), "sample.model").missed.empty());

    std::vector<std::string> lines = sampleLines();
    lines.insert(lines.begin() + 1, "# missed pmos");
    EXPECT_NE(failureOf(join(lines)).find("sample.model:2:"), std::string::npos) << failureOf(join(lines));
    lines[1] = "# missed nokit 1.2 of the bound";
    EXPECT_NE(failureOf(join(lines)).find("sample.model:2:"), std::string::npos) << failureOf(join(lines));
    lines[1] = "# missed nmos2_1 1.2 of the bound";
    EXPECT_NE(failureOf(join(lines)).find("nmos2_1 is named as missed"), std::string::npos) << failureOf(join(lines));
}

// A fresh law must give the committed law's current within 1e-6 of the bound on the whole grid.
// The fresh file's header and the kinds that it did not extract do not count, and a fresh kind that
// the committed file lacks does.
TEST(DeviceModelFile, FreshKindsAgainstTheCommittedFile)
{
    const Corner& corner = findCorner("tt_1p20V_27C");
    DeviceModel committed = sampleModel();
    committed.path = "models/tt_1p20V_27C.model";
    DeviceModel fresh = sampleModel();
    fresh.kitStamp = "4567ef";
    fresh.kinds.pop_back();
    EXPECT_TRUE(differingKinds(fresh, committed, corner).empty());

    // a last-digit change of a parameter is the same law
    fresh.kinds[0].law.b *= 1.0 + 1e-12;
    EXPECT_TRUE(differingKinds(fresh, committed, corner).empty());

    // just past the share: 1% of Id is a third of the bound
    fresh.kinds[0].law.b = committed.kinds[0].law.b * (1.0 + 4e-8);
    std::vector<std::string> differing = differingKinds(fresh, committed, corner);
    ASSERT_EQ(differing.size(), 1u);
    EXPECT_EQ(differing[0].rfind("nmos: the fresh law's current differs by 1.33e-06 of the bound", 0), 0u) << differing[0];
    EXPECT_NE(differing[0].find("models/tt_1p20V_27C.model"), std::string::npos) << differing[0];
    fresh.kinds[0].law.b = committed.kinds[0].law.b * (1.0 + 2e-8);
    EXPECT_TRUE(differingKinds(fresh, committed, corner).empty());

    // the same in the other direction, and a capacitance
    fresh = sampleModel();
    committed.kinds[1].capacitance.gatePerArea = 8.1e-3;
    differing = differingKinds(fresh, committed, corner);
    ASSERT_EQ(differing.size(), 1u);
    EXPECT_EQ(differing[0].rfind("pmos: a fresh capacitance", 0), 0u) << differing[0];

    // a current or a capacitance that is not a number is a difference
    committed = sampleModel();
    committed.path = "models/tt_1p20V_27C.model";
    fresh = sampleModel();
    fresh.kinds[0].law.b = std::nan("");
    differing = differingKinds(fresh, committed, corner);
    ASSERT_EQ(differing.size(), 1u);
    EXPECT_NE(differing[0].find("differs by inf of the bound"), std::string::npos) << differing[0];
    fresh = sampleModel();
    fresh.kinds[1].capacitance.gatePerArea = std::nan("");
    EXPECT_EQ(differingKinds(fresh, committed, corner).size(), 1u);

    fresh.kinds[1].name = "pmos2_1";
    differing = differingKinds(fresh, committed, corner);
    ASSERT_EQ(differing.size(), 1u);
    EXPECT_NE(differing[0].find("pmos2_1: not in"), std::string::npos) << differing[0];
}

namespace {

DeviceModel unequalModel()
{
    DeviceModel model = stackModel();
    UnequalLaw entry;
    entry.cell = "sg13g2_a21oi_1";
    entry.kind = "pmos2_2";
    entry.lower = {2.24e-6, 130e-9, 2};
    entry.upper = {1.12e-6, 130e-9, 1};
    entry.law.vth = 0.39;
    entry.law.b = 1.5e-4;
    entry.law.shield = 0.75;
    model.unequal.push_back(entry);
    return model;
}

std::vector<std::string> unequalLines()
{
    return split(formatModelFile(unequalModel(), "extractcalc extract"), '\n');
}

}  // namespace

// The law of a path of unequal levels follows the kinds with its levels and its law, under a name
// that gives the cell and the path's kind.
TEST(DeviceModelFile, UnequalLawRoundTrip)
{
    std::vector<std::string> lines = unequalLines();
    size_t first = lineOf(lines, "sg13g2_a21oi_1:pmos2_2:unequal.");
    EXPECT_EQ(lines[first], "sg13g2_a21oi_1:pmos2_2:unequal.lower_width 2.24e-06 m");
    EXPECT_EQ(lines[first + 1], "sg13g2_a21oi_1:pmos2_2:unequal.lower_fingers 2 1");
    EXPECT_EQ(lines[first + 4], "sg13g2_a21oi_1:pmos2_2:unequal.length 1.3e-07 m");
    EXPECT_EQ(lines[first + 5], "sg13g2_a21oi_1:pmos2_2:unequal.vth 0.39 V");
    EXPECT_GT(first, lineOf(lines, "nmos2_1.vth "));
    EXPECT_EQ(join(lines).find("unequal.cgate"), std::string::npos);

    DeviceModel model = parseModelFile(join(lines), "sample.model");
    ASSERT_EQ(model.unequal.size(), 1u);
    EXPECT_EQ(model.kinds.size(), 3u);
    const UnequalLaw& read = model.unequalLaw("sg13g2_a21oi_1", "pmos2_2");
    EXPECT_EQ(read.name(), "sg13g2_a21oi_1:pmos2_2:unequal");
    EXPECT_EQ(read.lower.width, 2.24e-6);
    EXPECT_EQ(read.lower.fingers, 2);
    EXPECT_EQ(read.upper.width, 1.12e-6);
    EXPECT_EQ(read.upper.fingers, 1);
    EXPECT_EQ(read.upper.length, 130e-9);
    EXPECT_EQ(read.switching().width, 1.12e-6);
    EXPECT_EQ(read.law.vth, 0.39);
    EXPECT_EQ(read.law.b, 1.5e-4);
    EXPECT_EQ(read.law.shield, 0.75);
    EXPECT_EQ(formatModelFile(model, "extractcalc extract"), join(lines).substr(0, join(lines).size() - 1));
}

// A model without the entry names it, its file and last line, and `make models`.
TEST(DeviceModelFile, MissingUnequalLaw)
{
    std::string text = formatModelFile(stackModel(), "extractcalc extract");
    DeviceModel model = parseModelFile(text, "sample.model");
    try {
        model.unequalLaw("sg13g2_a21oi_1", "pmos2_2");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("sample.model:" + std::to_string(split(text, '\n').size()) + ": no law " +
                               "sg13g2_a21oi_1:pmos2_2:unequal"),
                  std::string::npos)
            << message;
        EXPECT_NE(message.find("`make models`"), std::string::npos) << message;
    }
    EXPECT_THROW(parseModelFile(join(unequalLines()), "sample.model").unequalLaw("sg13g2_a21oi_1", "pmos2_1"),
                 Error);
}

// Every garbled line of an entry fails with its file and line: the name, a missing or repeated
// parameter, a finger count that is not whole, a width that is not positive, a unit and a
// capacitance.
TEST(DeviceModelFile, GarbledUnequalLaw)
{
    const std::string prefix = "sg13g2_a21oi_1:pmos2_2:unequal.";
    auto expectAt = [&](const std::vector<std::string>& lines, size_t at, const std::string& words) {
        std::string message = failureOf(join(lines));
        EXPECT_NE(message.find("sample.model:" + std::to_string(at + 1) + ":"), std::string::npos) << message;
        EXPECT_NE(message.find(words), std::string::npos) << message;
    };
    for (const char* name : {"sg13g2_a21oi_1:pmos2_2:unequl", "sg13g2_a21oi_1:pmos2_2", ":pmos2_2:unequal",
                             "sg13g2-a21oi_1:pmos2_2:unequal", "sg13g2_a21oi_1:pmos3_2:unequal",
                             "sg13g2_a21oi_1:pmos:unequal", "sg13g2_a21oi_1:pmos2_02:unequal",
                             "sg13g2_a21oi_1:pmos2_2:unequal:x"}) {
        std::vector<std::string> lines = unequalLines();
        size_t at = lineOf(lines, prefix + "vth ");
        lines[at] = std::string(name) + ".vth 0.39 V";
        expectAt(lines, at, "CELL:KIND:unequal");
    }
    std::vector<std::string> lines = unequalLines();
    lines[lineOf(lines, prefix + "vth ")] = "sg13g2_a21oi_1:pmos2_2:unequal.vth 0.39 V";
    size_t at = lineOf(lines, prefix + "upper_fingers ");
    lines[at] = prefix + "upper_fingers 1.5 1";
    expectAt(lines, at, "whole number");
    lines = unequalLines();
    lines[at] = prefix + "upper_fingers 0 1";
    expectAt(lines, at, "positive");
    lines = unequalLines();
    at = lineOf(lines, prefix + "lower_width ");
    lines[at] = prefix + "lower_width 2.24e-06 um";
    expectAt(lines, at, "unit");
    lines = unequalLines();
    lines[at] = prefix + "lower_width 2.24e-0x6 m";
    expectAt(lines, at, "bad number");
    lines = unequalLines();
    lines.insert(lines.begin() + at, prefix + "cgate 0.008 F/m^2");
    expectAt(lines, at, "capacitance");
    lines = unequalLines();
    lines.insert(lines.begin() + at, prefix + "lower_width 2.24e-06 m");
    expectAt(lines, at + 1, "given twice");
    lines = unequalLines();
    lines.insert(lines.begin() + at, prefix + "middle_width 2.24e-06 m");
    expectAt(lines, at, "unknown parameter");

    for (const std::string& parameter : {"lower_width", "length", "theta", "shield"}) {
        lines = unequalLines();
        lines.erase(lines.begin() + lineOf(lines, prefix + parameter + " "));
        std::string message = failureOf(join(lines));
        EXPECT_NE(message.find("unequal law sg13g2_a21oi_1:pmos2_2:unequal (from line"), std::string::npos)
            << message;
        EXPECT_NE(message.find("lacks " + prefix + parameter), std::string::npos) << message;
    }
}

// An unequal law that missed its bound is named in the header like a kind, and it must have an entry.
TEST(DeviceModelFile, MissedUnequalLawInTheHeader)
{
    DeviceModel model = unequalModel();
    model.missed["sg13g2_a21oi_1:pmos2_2:unequal"] = "1.020 of the bound (+3.06% of Id) at w=1.12u l=0.13u";
    std::string text = formatModelFile(model, "extractcalc extract");
    EXPECT_NE(text.find("# missed sg13g2_a21oi_1:pmos2_2:unequal 1.020 of the bound"), std::string::npos);
    EXPECT_EQ(parseModelFile(text, "sample.model").missed, model.missed);

    std::vector<std::string> lines = unequalLines();
    lines.insert(lines.begin() + 1, "# missed sg13g2_nor3_1:pmos2_2:unequal 1.2 of the bound");
    std::string message = failureOf(join(lines));
    EXPECT_NE(message.find("sg13g2_nor3_1:pmos2_2:unequal is named as missed"), std::string::npos) << message;
    lines[1] = "# missed sg13g2_a21oi_1:pmos2_2:equal 1.2 of the bound";
    EXPECT_NE(failureOf(join(lines)).find("sample.model:2:"), std::string::npos) << failureOf(join(lines));
}
