#include "core/error.h"
#include "liberty/grid.h"
#include "liberty/header.h"
#include "liberty/lef.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace ec;
using namespace ec::liberty;

TEST(KitHeader, ThresholdsOfEachProcess)
{
    for (const std::string& process : {"tt", "ff", "ss"}) {
        KitHeader header = readKitHeader(kitLibraryPath(process));
        EXPECT_EQ(header.libraryName.rfind("sg13g2_stdcell_", 0), 0u);
        EXPECT_DOUBLE_EQ(header.thresholds.inputRise, 0.5);
        EXPECT_DOUBLE_EQ(header.thresholds.outputFall, 0.5);
        EXPECT_DOUBLE_EQ(header.thresholds.slewLowerRise, 0.2);
        EXPECT_DOUBLE_EQ(header.thresholds.slewUpperFall, 0.8);
        EXPECT_DOUBLE_EQ(header.thresholds.slewDerate, 1.0);
        EXPECT_EQ(header.attributes.at("time_unit"), "1ns");
        EXPECT_EQ(header.attributes.count("area"), 0u);
        EXPECT_EQ(header.attributes.at("capacitive_load_unit"), "1,pf");
        EXPECT_NO_THROW(requireWriterUnits(header));
    }
    EXPECT_EQ(readKitHeader(kitLibraryPath("ss")).attributes.at("nom_voltage"), "1.08");
    EXPECT_THROW(kitLibraryPath("nokit"), Error);
}

TEST(KitHeader, EveryThresholdReadSeparately)
{
    KitHeader header = readKitHeader("tests/cases/liberty/header_uneven.lib");
    const timing::Thresholds& t = header.thresholds;
    EXPECT_DOUBLE_EQ(t.inputRise, 0.55);
    EXPECT_DOUBLE_EQ(t.inputFall, 0.45);
    EXPECT_DOUBLE_EQ(t.outputRise, 0.52);
    EXPECT_DOUBLE_EQ(t.outputFall, 0.48);
    EXPECT_DOUBLE_EQ(t.slewLowerRise, 0.10);
    EXPECT_DOUBLE_EQ(t.slewLowerFall, 0.30);
    EXPECT_DOUBLE_EQ(t.slewUpperRise, 0.90);
    EXPECT_DOUBLE_EQ(t.slewUpperFall, 0.70);
    EXPECT_DOUBLE_EQ(t.slewDerate, 0.6);
    EXPECT_THROW(requireWriterUnits(header), Error);
}

TEST(KitHeader, MissingThresholdIsAnError)
{
    try {
        readKitHeader("tests/cases/liberty/header_missing.lib");
        ADD_FAILURE() << "header without output_threshold_pct_fall was read";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("output_threshold_pct_fall"), std::string::npos);
    }
    EXPECT_THROW(readKitHeader("tests/cases/liberty/none.lib"), Error);
}

TEST(Lef, KitAndCaseAreas)
{
    EXPECT_NEAR(readMacroSize(kitLefPath(), "sg13g2_inv_1").area(), 1.44 * 3.78, 1e-12);
    EXPECT_THROW(readMacroSize(kitLefPath(), "sg13g2_nokit_1"), Error);
    const std::string path = "tests/cases/liberty/macros.lef";
    MacroSize good = readMacroSize(path, "nokit_good");
    EXPECT_DOUBLE_EQ(good.width, 1.92);
    EXPECT_DOUBLE_EQ(good.height, 3.78);
    EXPECT_THROW(readMacroSize(path, "nokit_nosize"), Error);
    EXPECT_THROW(readMacroSize(path, "nokit_garbled"), Error);
    EXPECT_THROW(readMacroSize(path, "nokit_good_2"), Error);
}

TEST(Grid, BilinearOffGridAgainstHandValues)
{
    Table table;
    table.index1 = {1.0, 2.0, 4.0};
    table.index2 = {10.0, 20.0, 30.0};
    table.values = {{1.0, 2.0, 7.0}, {3.0, 5.0, 6.0}, {4.0, 9.0, 8.0}};

    // first cell, corners 1, 2, 3, 5 all differ: u = 0.25, v = 0.6
    // 0.75*0.4*1 + 0.25*0.4*3 + 0.75*0.6*2 + 0.25*0.6*5 = 0.3 + 0.3 + 0.9 + 0.75
    EXPECT_NEAR(table.at(1.25, 16.0), 2.25, 1e-12);

    // last interval of both axes, corners 5, 6, 9, 8: u = 0.75, v = 0.3
    // 0.25*0.7*5 + 0.75*0.7*9 + 0.25*0.3*6 + 0.75*0.3*8 = 0.875 + 4.725 + 0.45 + 1.8
    EXPECT_NEAR(table.at(3.5, 23.0), 7.85, 1e-12);

    // on grid points and beyond the last point (linear from the last interval)
    EXPECT_DOUBLE_EQ(table.at(4.0, 30.0), 8.0);
    EXPECT_NEAR(table.at(6.0, 30.0), 10.0, 1e-12);

    table.values.pop_back();
    EXPECT_THROW(table.at(1.5, 15.0), Error);
}

TEST(Grid, LogSpacedStart)
{
    std::vector<double> points = logSpaced(10e-12, 2.6e-9, 8);
    ASSERT_EQ(points.size(), 8u);
    EXPECT_DOUBLE_EQ(points.front(), 10e-12);
    EXPECT_DOUBLE_EQ(points.back(), 2.6e-9);
    EXPECT_NEAR(points[1] / points[0], points[7] / points[6], 1e-9);
    GridSpec spec = GridSpec::forDrive(8.0);
    EXPECT_DOUBLE_EQ(spec.loadMin, 4e-15);
    EXPECT_DOUBLE_EQ(spec.loadMax, 2.4e-12);
    EXPECT_THROW(GridSpec::forDrive(0.0), Error);
}

TEST(Grid, CurvedFunctionReachesTheBound)
{
    GridSpec spec;
    TableFunction delay = [](double slew, double load) {
        return 5e-12 + 0.3 * slew + 4e3 * load + 2e-6 * std::sqrt(slew) + 1e-9 * std::sqrt(load * 1e12) * 1e-3;
    };
    TableFunction transition = [](double slew, double load) {
        return 8e-12 + 0.1 * slew + 9e3 * load + 1e-11 * std::log1p(slew * 1e10);
    };
    RefinedTables refined = refineTables({delay, transition}, spec, "curved");
    EXPECT_GT(refined.index1.size(), 8u);
    EXPECT_LE(refined.index1.size(), 24u);
    EXPECT_LE(refined.index2.size(), 24u);
    ASSERT_EQ(refined.tables.size(), 2u);

    // every midpoint of the result is within the bound
    const std::vector<TableFunction> functions = {delay, transition};
    for (size_t k = 0; k < 2; ++k)
        for (size_t i = 0; i + 1 < refined.index1.size(); ++i)
            for (size_t j = 0; j + 1 < refined.index2.size(); ++j) {
                double sm = 0.5 * (refined.index1[i] + refined.index1[i + 1]);
                double lm = 0.5 * (refined.index2[j] + refined.index2[j + 1]);
                double exact = functions[k](sm, lm);
                double bound = std::max(0.0025 * exact, 0.1e-12);
                EXPECT_LE(std::abs(refined.tables[k].at(sm, lm) - exact), bound);
            }
}

TEST(Grid, StepCannotReachTheBound)
{
    TableFunction step = [](double slew, double) { return slew < 1e-9 ? 100e-12 : 400e-12; };
    EXPECT_THROW(refineTables({step}, GridSpec{}, "step"), Error);
    TableFunction broken = [](double, double) { return std::nan(""); };
    EXPECT_THROW(refineTables({broken}, GridSpec{}, "broken"), Error);
}

namespace {

// Flat at 1 ns except at the centre of the first grid cell, where it is `factor` higher.
// A function that is flat but for one value at the centre of the first grid cell.
TableFunction bumpAtFirstCentre(double factor)
{
    std::vector<double> slews = logSpaced(10e-12, 2.6e-9, 8);
    std::vector<double> loads = logSpaced(0.5e-15, 300e-15, 8);
    double sm = 0.5 * (slews[0] + slews[1]), lm = 0.5 * (loads[0] + loads[1]);
    return [=](double slew, double load) {
        bool centre = std::abs(slew - sm) < 1e-6 * sm && std::abs(load - lm) < 1e-6 * lm;
        return centre ? 1e-9 * factor : 1e-9;
    };
}

Table sampledStart(const TableFunction& function)
{
    Table table;
    table.index1 = logSpaced(10e-12, 2.6e-9, 8);
    table.index2 = logSpaced(0.5e-15, 300e-15, 8);
    for (double slew : table.index1) {
        table.values.emplace_back();
        for (double load : table.index2)
            table.values.back().push_back(function(slew, load));
    }
    return table;
}

}  // namespace

TEST(Grid, QuarterPercentDecidesAMiss)
{
    GridSpec spec;
    EXPECT_GT(worstMissRatio(sampledStart(bumpAtFirstCentre(1.00251)), bumpAtFirstCentre(1.00251), spec), 1.0);
    EXPECT_LT(worstMissRatio(sampledStart(bumpAtFirstCentre(1.00249)), bumpAtFirstCentre(1.00249), spec), 1.0);
    // 0.1 ps decides where it is the larger allowance
    auto small = [](double slew, double load) { return slew < 0.0 ? 0.0 : 10e-12 + 0.0 * load; };
    Table table = sampledStart(small);
    table.values[3][4] += 0.1001e-12;
    EXPECT_GT(worstMissRatio(table, small, spec), 1.0);
    table.values[3][4] -= 0.0002e-12;
    EXPECT_LT(worstMissRatio(table, small, spec), 1.0);
}

// The fit spreads a lone bump over its neighbours, so it halves the miss: a bump of 0.4% stays on
// the start grid, and one of 0.6% needs more points.
TEST(Grid, FittedValuesHalveALoneBump)
{
    GridSpec spec;
    RefinedTables absorbed = refineTables({bumpAtFirstCentre(1.004)}, spec, "bump");
    EXPECT_EQ(absorbed.index1.size(), 8u);
    EXPECT_EQ(absorbed.index2.size(), 8u);
    EXPECT_LE(worstMissRatio(absorbed.tables[0], bumpAtFirstCentre(1.004), spec), 1.0);
    RefinedTables grown = refineTables({bumpAtFirstCentre(1.006)}, spec, "bump");
    EXPECT_GT(grown.index1.size() + grown.index2.size(), 16u);
    EXPECT_LE(worstMissRatio(grown.tables[0], bumpAtFirstCentre(1.006), spec), 1.0);
}

TEST(Grid, FittedTableBeatsSamplesOnACurvedSurface)
{
    GridSpec spec;
    auto curved = [](double slew, double load) { return 20e-12 + std::sqrt(slew * 4e-12) + 3e3 * load; };
    Table sampled = sampledStart(curved);
    Table fitted = fitTable(sampled.index1, sampled.index2, curved, spec);
    double sampledMiss = worstMissRatio(sampled, curved, spec);
    double fittedMiss = worstMissRatio(fitted, curved, spec);
    EXPECT_GT(sampledMiss, 1.0);
    EXPECT_LT(fittedMiss, 0.6 * sampledMiss);
}

TEST(Grid, BestGridAtTheLimitReportsItsMiss)
{
    GridSpec spec;
    // twenty periods along log slew and flat in load: only the slew axis may grow
    auto wavy = [&](double slew, double) {
        double phase = std::log(slew / spec.slewMin) / std::log(spec.slewMax / spec.slewMin);
        return 1e-9 * (2.0 + std::sin(2.0 * M_PI * 20.0 * phase));
    };
    RefinedTables best = refineTablesBest({wavy}, spec, "wavy");
    EXPECT_FALSE(best.reached);
    EXPECT_EQ(best.index1.size(), static_cast<size_t>(spec.maxPoints));
    EXPECT_EQ(best.index2.size(), 8u);
    EXPECT_GT(best.worstRatio, 1.0);
    EXPECT_NE(best.shortfall.find("at " + std::to_string(spec.maxPoints) + " by 8"), std::string::npos) << best.shortfall;
    EXPECT_THROW(refineTables({wavy}, spec, "wavy"), ec::Error);
}
