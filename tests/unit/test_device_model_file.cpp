#include "core/error.h"
#include "core/text.h"
#include "device/model_file.h"

#include <gtest/gtest.h>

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

// A fresh law must equal its committed copy to the last digit. The fresh file's header and the
// kinds that it did not extract do not count, and a fresh kind that the committed file lacks does.
TEST(DeviceModelFile, FreshKindsAgainstTheCommittedFile)
{
    DeviceModel committed = sampleModel();
    committed.path = "models/tt_1p20V_27C.model";
    DeviceModel fresh = sampleModel();
    fresh.kitStamp = "4567ef";
    fresh.kinds.pop_back();
    EXPECT_TRUE(differingKinds(fresh, committed).empty());

    fresh.kinds[0].law.vth = 0.41000000000000003;
    std::vector<std::string> differing = differingKinds(fresh, committed);
    ASSERT_EQ(differing.size(), 1u);
    EXPECT_NE(differing[0].find("nmos.vth 0.41000000000000003 V"), std::string::npos) << differing[0];
    EXPECT_NE(differing[0].find("models/tt_1p20V_27C.model"), std::string::npos) << differing[0];

    // the same in the other direction, and a capacitance
    fresh = sampleModel();
    committed.kinds[1].capacitance.gatePerArea = 8.1e-3;
    differing = differingKinds(fresh, committed);
    ASSERT_EQ(differing.size(), 1u);
    EXPECT_EQ(differing[0].rfind("pmos:", 0), 0u) << differing[0];

    fresh.kinds[1].name = "pmos2_1";
    differing = differingKinds(fresh, committed);
    ASSERT_EQ(differing.size(), 1u);
    EXPECT_NE(differing[0].find("pmos2_1: not in"), std::string::npos) << differing[0];
}
