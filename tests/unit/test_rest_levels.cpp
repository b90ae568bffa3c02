#include "cell/netlist.h"
#include "cell/reduce.h"
#include "core/error.h"
#include "core/text.h"
#include "spice/runner.h"
#include "error_text.h"
#include "temporary_folder.h"
#include "timing/arc_deck.h"
#include "timing/characterise.h"
#include "timing/stage_equations.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <functional>

using namespace ec;
using namespace ec::timing;

namespace {

const std::string kCorner = "tt_1p20V_m40C";

// A build folder with our netlist copies and the committed model of kCorner
std::string restBuild()
{
    std::string build = temporaryFolder("extractcalc-rest");
    std::string kit = cell::kitStdcellPath("spice/sg13g2_stdcell.spice");
    for (const std::string& name : cell::coveredCells())
        writeFileAtomic(build + "/netlists/" + name + ".spice", cell::readSubcircuit(kit, name).text);
    makeDirectories(build + "/models");
    std::filesystem::copy_file("models/" + kCorner + ".model", build + "/models/" + kCorner + ".model");
    return build;
}

struct Chosen {
    cell::CellAnalysis analysis;
    cell::Arc arc;
    cell::SwitchingPair pair;
};

Chosen chosenArc(const CornerData& data, const std::string& build, const std::string& cellName,
                 const std::string& input, Edge outputEdge)
{
    Chosen chosen{loadCell(cellName, build), {}, {}};
    for (const cell::Arc& arc : chosen.analysis.arcs)
        if (arc.input == input && arc.outputEdge == outputEdge) {
            chosen.arc = arc;
            chosen.pair = cell::switchingPair(chosen.analysis, arc, data.kinds, data.model.unequal, data.corner.vdd);
            return chosen;
        }
    throw Error("no arc " + input + " of " + cellName);
}

CalibrationRow rowWith(std::optional<double> opening, std::optional<double> side)
{
    CalibrationRow row{"cell/A:Y/-/rise", {1.0, 1.0, 1.0, 0.0}, {}, 1.0, {}};
    row.rest.opening = opening;
    row.rest.side = side;
    return row;
}

}  // namespace

// Each level is written, or '-' where the stage keeps no such node, and read back as it was.
TEST(RestLevels, CalibrationFileRoundTrip)
{
    std::string folder = temporaryFolder("extractcalc-rest-file");
    std::string path = folder + "/c.cal";
    std::vector<CalibrationRow> rows = {rowWith(0.1910853, std::nullopt), rowWith(std::nullopt, 1.0256),
                                        rowWith(std::nullopt, std::nullopt)};
    rows[1].key = "cell/B:Y/-/fall";
    rows[2].key = "cell/C:Y/-/fall";
    writeCalibration(path, kCorner, rows, "test", "abc");
    auto read = readCalibration(path);
    ASSERT_EQ(read.size(), 3u);
    EXPECT_EQ(read.at("cell/A:Y/-/rise").rest.opening, 0.1910853);
    EXPECT_FALSE(read.at("cell/A:Y/-/rise").rest.side);
    EXPECT_EQ(read.at("cell/B:Y/-/fall").rest.side, 1.0256);
    EXPECT_FALSE(read.at("cell/B:Y/-/fall").rest.opening);
    EXPECT_FALSE(read.at("cell/C:Y/-/fall").rest.opening || read.at("cell/C:Y/-/fall").rest.side);
    std::filesystem::remove_all(folder);
}

// A row of the earlier seven fields, and a level that is not a number, fail with the file and line.
TEST(RestLevels, ShortOrGarbledRowsFail)
{
    std::string folder = temporaryFolder("extractcalc-rest-file");
    std::string path = folder + "/c.cal";
    writeFileAtomic(path, "# corner tt_1p20V_m40C\ncell/A:Y/-/rise 1 1 1 0 none 1\n");
    EXPECT_NE(errorOf([&] { readCalibration(path); }).find("c.cal:2"), std::string::npos);
    writeFileAtomic(path, "cell/A:Y/-/rise 1 1 1 0 none 1 0.19 -\ncell/A:Y/-/fall 1 1 1 0 none 1 low -\n");
    EXPECT_NE(errorOf([&] { readCalibration(path); }).find("c.cal:2"), std::string::npos);
    writeFileAtomic(path, "cell/A:Y/-/rise 1 1 1 0 none 1 0.19 - extra\n");
    EXPECT_NE(errorOf([&] { readCalibration(path); }).find("c.cal:1"), std::string::npos);
    std::filesystem::remove_all(folder);
}

// The sample's fresh level against the committed one: within 1 mV either way holds, just past it
// misses either way, and a level on one side only misses in both orders.
TEST(RestLevels, SampleComparesEachLevelWithinAMillivolt)
{
    CalibrationRow committed = rowWith(0.19, 1.02);
    EXPECT_TRUE(compareFactors(rowWith(0.19 + 0.00099, 1.02 - 0.00099), committed).empty());
    EXPECT_EQ(compareFactors(rowWith(0.19 + 0.00101, 1.02), committed).size(), 1u);
    EXPECT_EQ(compareFactors(rowWith(0.19 - 0.00101, 1.02), committed).size(), 1u);
    EXPECT_EQ(compareFactors(rowWith(0.19, 1.02 + 0.00101), committed).size(), 1u);
    EXPECT_EQ(compareFactors(rowWith(0.19, std::nullopt), committed).size(), 1u);
    EXPECT_EQ(compareFactors(committed, rowWith(0.19, std::nullopt)).size(), 1u);
    EXPECT_EQ(compareFactors(rowWith(std::nullopt, 1.02), committed).size(), 1u);
}

// The measured level is where the stage starts its kept node, in the solver's frame: from VDD for
// nor3_1's PMOS path under A's rise, from ground for nand2_2's NMOS path under B's fall. A kept
// node without a level, a level without its node and a level past a rail by more than 1 mV fail.
TEST(RestLevels, AppliedInTheSolversFrame)
{
    std::string build = restBuild();
    CornerData data = loadCorner(kCorner, build);
    const double vdd = data.corner.vdd;
    Pwl input = rampInput(100e-12, Edge::Fall, vdd, data.thresholds);
    PiLoad load{5e-15, 0.0, 0.0};

    Chosen nor3 = chosenArc(data, build, "sg13g2_nor3_1", "A", Edge::Rise);
    ASSERT_EQ(restNets(nor3.pair, nor3.arc).opening, "net2");
    EXPECT_TRUE(restNets(nor3.pair, nor3.arc).side.empty());
    EXPECT_NE(errorOf([&] { applyRestLevels(nor3.pair, nor3.arc, {}, "here"); }).find("here: no rest level of net2"),
              std::string::npos);
    applyRestLevels(nor3.pair, nor3.arc, {0.19, std::nullopt}, "here");
    EXPECT_NEAR(detail::makeEquations(nor3.pair, Edge::Rise, input, load, {}).initialInner().opening, vdd - 0.19, 1e-15);
    applyRestLevels(nor3.pair, nor3.arc, {vdd + 0.0009, std::nullopt}, "here");
    EXPECT_EQ(detail::makeEquations(nor3.pair, Edge::Rise, input, load, {}).initialInner().opening, 0.0);
    applyRestLevels(nor3.pair, nor3.arc, {vdd + 0.0011, std::nullopt}, "here");
    EXPECT_THROW(detail::makeEquations(nor3.pair, Edge::Rise, input, load, {}), Error);
    applyRestLevels(nor3.pair, nor3.arc, {-0.0011, std::nullopt}, "here");
    EXPECT_THROW(detail::makeEquations(nor3.pair, Edge::Rise, input, load, {}), Error);

    Chosen nand2 = chosenArc(data, build, "sg13g2_nand2_2", "B", Edge::Fall);
    ASSERT_EQ(restNets(nand2.pair, nand2.arc).opening, "net1");
    applyRestLevels(nand2.pair, nand2.arc, {1.0256, std::nullopt}, "here");
    Pwl rising = rampInput(100e-12, Edge::Rise, vdd, data.thresholds);
    EXPECT_NEAR(detail::makeEquations(nand2.pair, Edge::Fall, rising, load, {}).initialInner().opening, 1.0256, 1e-15);

    Chosen inv = chosenArc(data, build, "sg13g2_inv_1", "A", Edge::Rise);
    EXPECT_TRUE(restNets(inv.pair, inv.arc).list().empty());
    EXPECT_NE(errorOf([&] { applyRestLevels(inv.pair, inv.arc, {0.1, std::nullopt}, "here"); }).find("here: a rest level"),
              std::string::npos);
    EXPECT_NO_THROW(applyRestLevels(inv.pair, inv.arc, {}, "here"));
    std::filesystem::remove_all(build);
}

// Second simulation: the operating-point decks of nor3_1's A rise and nand2_2's B fall at
// tt_1p20V_m40C against a DC sweep of the kit's own cells into the same state, within 1 mV. With
// A low instead of high, nor3_1's net2 would sit at the supply.
TEST(RestLevels, OperatingPointAgainstADcSweep)
{
    std::string build = restBuild();
    CornerData data = loadCorner(kCorner, build);
    Chosen nor3 = chosenArc(data, build, "sg13g2_nor3_1", "A", Edge::Rise);
    Chosen nand2 = chosenArc(data, build, "sg13g2_nand2_2", "B", Edge::Fall);

    std::vector<spice::Deck> decks = {
        restDeck(arcSetup(nor3.analysis, nor3.arc, data), restNets(nor3.pair, nor3.arc).list(), "rest_nor3"),
        restDeck(arcSetup(nand2.analysis, nand2.arc, data), restNets(nand2.pair, nand2.arc).list(), "rest_nand2")};
    spice::Deck sweep;
    sweep.name = "rest_sweep";
    sweep.text = readFile("tests/cases/spice/rest_sweep.sp");
    sweep.results = {"nor3_net2", "nand2_net1"};
    decks.push_back(sweep);

    spice::RunnerOptions options;
    options.buildDir = build;
    options.workers = 2;
    std::vector<spice::DeckResult> results = spice::Runner(options).run(decks);
    for (const spice::DeckResult& result : results)
        ASSERT_TRUE(result.ok) << result.error;
    double nor3Level = results[0].value("rest0");
    double nand2Level = results[1].value("rest0");
    EXPECT_NEAR(nor3Level, results[2].value("nor3_net2"), 1e-3);
    EXPECT_NEAR(nand2Level, results[2].value("nand2_net1"), 1e-3);
    EXPECT_GT(nor3Level, 0.1);
    EXPECT_LT(nor3Level, 0.3);
    EXPECT_GT(nand2Level, 0.9);
    std::cout << "nor3_1 net2 " << nor3Level << " V against " << results[2].value("nor3_net2") << " V, nand2_2 net1 "
              << nand2Level << " V against " << results[2].value("nand2_net1") << " V\n";
    std::filesystem::remove_all(build);
}
