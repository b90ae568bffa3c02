#include "cell/netlist.h"
#include "cell/reduce.h"
#include "cell/stage.h"
#include "cell/unequal_stack.h"
#include "core/corner.h"
#include "core/error.h"
#include "core/text.h"
#include "device/extract.h"
#include "device/fit.h"
#include "device/model_file.h"
#include "device/unequal_kind.h"
#include "device/unequal_playback.h"
#include "spice/runner.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

using namespace ec;
using namespace ec::cell;

namespace ec {
int runUnequal(const std::vector<std::string>& args);
}

namespace {

const char* kCommittedModel = "models/tt_1p20V_m40C.model";

DeviceKinds kindsOf(const device::DeviceModel& model)
{
    DeviceKinds kinds;
    for (const device::DeviceKind& kind : model.kinds)
        kinds[kind.name] = kind;
    return kinds;
}

CellAnalysis a21oi()
{
    return analyzeCell(readSubcircuit(kitStdcellPath("spice/sg13g2_stdcell.spice"), "sg13g2_a21oi_1"));
}

const Arc& arcOf(const CellAnalysis& cell, const std::string& input, timing::Edge output,
                 const std::map<std::string, bool>& side)
{
    for (const Arc& arc : cell.arcs)
        if (arc.input == input && arc.outputEdge == output && arc.sideState == side)
            return arc;
    throw Error("no such arc");
}

// The pull-up of B1 to Y with A1 = A2 = 0, which the output reaches when it is high.
UnequalPath a21oiPullUp(const CellAnalysis& cell)
{
    std::vector<UnequalPath> paths = unequalPaths(cell);
    if (paths.size() != 1)
        throw Error("a21oi_1 has " + std::to_string(paths.size()) + " unequal paths");
    return paths.front();
}

// The path's entry with `law`, as the model holds it.
device::UnequalLaw entryOf(const UnequalPath& path, const device::CurrentLaw& law)
{
    return {path.cell, path.kind, path.stack.lower, path.stack.upper, law};
}

std::string pairFailure(const CellAnalysis& cell, const Arc& arc, const DeviceKinds& kinds, const UnequalLaws& unequal)
{
    try {
        switchingPair(cell, arc, kinds, unequal, 1.2);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

void expectGeometry(const device::Geometry& geometry, double width, double length, int fingers)
{
    EXPECT_NEAR(geometry.width, width, 1e-15);
    EXPECT_NEAR(geometry.length, length, 1e-15);
    EXPECT_EQ(geometry.fingers, fingers);
}

// A playback deck's values with the law's own current as the devices', and the B source off by a
// fraction at the given points.
spice::DeckResult syntheticSweep(const device::BiasGrid& grid, const device::CurrentLaw& law,
                                 const device::Geometry& geometry, const std::map<int, double>& offsets)
{
    spice::DeckResult result;
    result.name = "synthetic";
    result.ok = true;
    result.values["points"] = grid.size();
    for (int gate = 0; gate < grid.count; ++gate)
        for (int drain = 0; drain < grid.count; ++drain) {
            int index = grid.index(gate, drain);
            double current = law.current(geometry, grid.voltage(gate), grid.voltage(drain));
            result.values["real_" + std::to_string(index)] = current;
            auto offset = offsets.find(index);
            result.values["law_" + std::to_string(index)] =
                current * (1.0 + (offset == offsets.end() ? 0.0 : offset->second));
        }
    return result;
}

// A build folder with the covered cells' netlist copies.
std::string buildWithNetlists()
{
    std::string build = temporaryFolder("extractcalc-unequal-build");
    makeDirectories(build + "/netlists");
    std::string kit = kitStdcellPath("spice/sg13g2_stdcell.spice");
    for (const std::string& name : coveredCells())
        writeFileAtomic(build + "/netlists/" + name + ".spice", readSubcircuit(kit, name).text);
    return build;
}

std::string failureOf(const std::vector<std::string>& args)
{
    try {
        runUnequal(args);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

// From the kit's netlist: P0 and P1 (A1, A2) in parallel at VDD, 2.24 um in two fingers, under P2
// (B1, 1.12 um) at the output. Only the state A1 = A2 = 0 has unequal levels, and its pull-up keeps
// the kind pmos2_2 at P2's geometry with the model's law of its own. The other two states take
// pmos2_2 as it is.
TEST(UnequalStack, A21oiPullUpTakesTheModelsLaw)
{
    CellAnalysis cell = a21oi();
    UnequalPath path = a21oiPullUp(cell);
    EXPECT_EQ(path.kind, "pmos2_2");
    EXPECT_EQ(path.input, "B1");
    EXPECT_EQ(path.what, "pull-up of B1 to Y with A1=0 A2=0");
    EXPECT_EQ(path.stack.type, device::Type::Pmos);
    EXPECT_EQ(path.stack.position, 2);
    expectGeometry(path.stack.lower, 2.24e-6, 130e-9, 2);
    expectGeometry(path.stack.upper, 1.12e-6, 130e-9, 1);
    expectGeometry(path.stack.switching(), 1.12e-6, 130e-9, 1);

    device::DeviceModel model = device::readModelFile(kCommittedModel);
    DeviceKinds kinds = kindsOf(model);
    const device::CurrentLaw& equal = model.kind("pmos2_2").law;
    device::CurrentLaw own = equal;
    own.b *= 1.3;
    UnequalLaws unequal = {entryOf(path, own)};
    for (timing::Edge edge : {timing::Edge::Rise, timing::Edge::Fall}) {
        const Arc& arc = arcOf(cell, "B1", edge, {{"A1", false}, {"A2", false}});
        SwitchingPair both = switchingPair(cell, arc, kinds, unequal, 1.2);
        EXPECT_EQ(both.pullUpKind.name, "pmos2_2");
        expectGeometry(both.pullUp, 1.12e-6, 130e-9, 1);
        EXPECT_EQ(both.pullUpKind.law.b, own.b);
        EXPECT_EQ(both.pullDownKind.name, "nmos");
        expectGeometry(both.pullDown, 0.74e-6, 130e-9, 1);
        EXPECT_EQ(both.derivedFrom, (std::vector<std::string>{"sg13g2_a21oi_1:pmos2_2:unequal"}));

        for (bool a1 : {false, true}) {
            SwitchingPair one =
                switchingPair(cell, arcOf(cell, "B1", edge, {{"A1", a1}, {"A2", !a1}}), kinds, unequal, 1.2);
            EXPECT_EQ(one.pullUpKind.name, "pmos2_2");
            expectGeometry(one.pullUp, 1.12e-6, 130e-9, 1);
            EXPECT_EQ(one.pullUpKind.law.b, equal.b);
        }

        // a model without the entry, or one fitted on other levels, is refused
        std::string message = pairFailure(cell, arc, kinds, {});
        EXPECT_NE(message.find("sg13g2_a21oi_1:pmos2_2:unequal"), std::string::npos) << message;
        EXPECT_NE(message.find("make models"), std::string::npos) << message;
        UnequalLaws other = unequal;
        other.front().lower.width = 2.0e-6;
        message = pairFailure(cell, arc, kinds, other);
        EXPECT_NE(message.find("was fitted on w=2.00u/2"), std::string::npos) << message;
        other = unequal;
        other.front().kind = "pmos2_1";
        EXPECT_NE(pairFailure(cell, arc, kinds, other).find("lacks"), std::string::npos);
    }
}

// The law fitted to ngspice of the path's own devices, at a bias point that the fit left out deep
// in the linear region, against the sweep's own value there, at the fast cold corner where the
// series law of the single devices lay 1.7% high.
TEST(UnequalStack, FittedLawAgainstTheSweepAtOnePoint)
{
    const Corner& corner = findCorner("ff_1p32V_m40C");
    CellAnalysis cell = a21oi();
    UnequalPath path = a21oiPullUp(cell);
    device::BiasGrid grid = device::biasGrid(corner);
    spice::DeckResult sweep = spice::Runner().runOne(device::ivDeck(
        "iv_unequal_test_a21oi_" + corner.name, corner, device::Type::Pmos,
        device::unequalDeviceLines(cell, path, corner.vdd), grid));
    ASSERT_TRUE(sweep.ok) << sweep.error;
    std::vector<double> currents = device::ivCurrents(sweep, grid);
    device::Geometry switching{1.12e-6, 130e-9, 1};
    device::LawFit fit = device::fitLaw(device::trainingPoints(switching, currents, grid, corner.vdd), corner.vdd);

    // |Vgs| = 1.30 V sits on an odd gate row, which the fit never takes
    int point = grid.index(65, 5);
    ASSERT_FALSE(device::fittedBias(grid)[point]);
    double real = currents[point];
    EXPECT_GT(real, 50e-6);
    EXPECT_NEAR(fit.law.current(switching, 1.30, 0.10), real, 0.01 * real);
}

TEST(UnequalStack, LevelsDifferJustPastOnePercent)
{
    device::Geometry base{1.0e-6, 130e-9, 1};
    for (double width : {0.9901e-6, 1.0099e-6}) {
        EXPECT_FALSE(levelsDiffer(base, {width, 130e-9, 1})) << width;
        EXPECT_FALSE(levelsDiffer({width, 130e-9, 1}, base)) << width;
    }
    for (double width : {0.9899e-6, 1.0101e-6}) {
        EXPECT_TRUE(levelsDiffer(base, {width, 130e-9, 1})) << width;
        EXPECT_TRUE(levelsDiffer({width, 130e-9, 1}, base)) << width;
    }
    EXPECT_TRUE(levelsDiffer(base, {1.0e-6, 130e-9, 2}));
    EXPECT_TRUE(levelsDiffer({1.0e-6, 130e-9, 2}, base));
}

// Unequal levels switching at the output take the law; switching at the rail, with three levels,
// or with lengths that differ too they are errors naming the path.
TEST(UnequalStack, PathsWithoutALawAreErrors)
{
    const std::string path = "tests/cases/netlist/unequal.spice";
    auto message = [](const CellAnalysis& cell, const ConductingPath& up, const std::string& input) {
        try {
            unequalStack(cell, up, input, "pull-up of " + input);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    CellAnalysis nor2 = analyzeCell(readSubcircuit(path, "nor2_unequal"));
    ConductingPath up = findConductingPath(nor2, nor2.stageOf("Y"), "VDD", {{"A", false}, {"B", false}}, "pull-up");
    std::optional<UnequalStack> stack = unequalStack(nor2, up, "B", "pull-up of B");
    ASSERT_TRUE(stack.has_value());
    EXPECT_EQ(stack->position, 2);
    expectGeometry(stack->lower, 2.24e-6, 130e-9, 2);
    EXPECT_NE(message(nor2, up, "A").find("keeps its inner node"), std::string::npos) << message(nor2, up, "A");
    EXPECT_THROW(unequalPaths(nor2), Error);

    CellAnalysis longer = analyzeCell(readSubcircuit(path, "nor2_longer"));
    up = findConductingPath(longer, longer.stageOf("Y"), "VDD", {{"A", false}, {"B", false}}, "pull-up");
    EXPECT_NE(message(longer, up, "B").find("in width and in length"), std::string::npos) << message(longer, up, "B");

    CellAnalysis nor3 = analyzeCell(readSubcircuit(path, "nor3_unequal"));
    up = findConductingPath(nor3, nor3.stageOf("Y"), "VDD", {{"A", false}, {"B", false}, {"C", false}}, "pull-up");
    EXPECT_NE(message(nor3, up, "C").find("only a two-level path"), std::string::npos) << message(nor3, up, "C");
    EXPECT_THROW(unequalPaths(nor3), Error);

    // the equal paths of the kit's cells have none
    for (const char* name : {"sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_nor3_1"})
        EXPECT_TRUE(unequalPaths(analyzeCell(readSubcircuit(kitStdcellPath("spice/sg13g2_stdcell.spice"), name)))
                        .empty())
            << name;
}

TEST(UnequalPlayback, WorstOfBothInEitherOrderAndTheBoundItself)
{
    device::UnequalPlayback playback;
    playback.spice = {{0.5, 1.5, "spice"}};
    playback.own = {{0.7, 2.1, "own"}};
    EXPECT_EQ(playback.worst().where, "own");
    std::swap(playback.spice, playback.own);
    EXPECT_EQ(playback.worst().where, "own");
    EXPECT_DOUBLE_EQ(playback.worst().ratio, 0.7);

    playback.spice = {{1.0, 3.0, "on"}};
    EXPECT_TRUE(playback.met());
    playback.spice = {{1.0001, 3.0, "past"}};
    EXPECT_FALSE(playback.met());
    playback.spice.clear();
    EXPECT_THROW(playback.worst(), Error);
}

// A sweep whose B source lies 2.99% and 3.01% above the devices at one point of large current,
// where the bound is 3% of Id; a short sweep and a missing value are errors.
TEST(UnequalPlayback, ComparesEveryPointAndFailsOnGarbledResults)
{
    device::BiasGrid grid;
    grid.count = 4;
    grid.step = 0.4;
    device::CurrentLaw law;
    device::Geometry geometry{1e-6, 130e-9, 1};
    auto sweep = [&](double offset) { return syntheticSweep(grid, law, geometry, {{grid.index(3, 2), offset}}); };

    device::UnequalPlayback below = device::compareUnequal(sweep(0.0299), grid, law, geometry, 1.2);
    EXPECT_TRUE(below.met());
    EXPECT_NEAR(below.worst().ratio, 0.0299 / 0.03, 1e-9);
    EXPECT_EQ(below.worst().where, "w=1.00u l=0.13u vgs=1.20 vds=0.80");
    EXPECT_EQ(below.spice.size(), 12u);  // the gate row at 0 V lies below Vth - 0.1 V
    device::UnequalPlayback above = device::compareUnequal(sweep(0.0301), grid, law, geometry, 1.2);
    EXPECT_FALSE(above.met());
    EXPECT_NEAR(above.worst().percent, 3.01, 1e-9);
    EXPECT_LT(device::worstError(above.own).ratio, 1e-9);

    spice::DeckResult shorter = sweep(0.0);
    shorter.values["points"] = grid.size() - 1;
    EXPECT_THROW(device::compareUnequal(shorter, grid, law, geometry, 1.2), Error);
    spice::DeckResult missing = sweep(0.0);
    missing.values.erase("law_" + std::to_string(grid.index(2, 1)));
    EXPECT_THROW(device::compareUnequal(missing, grid, law, geometry, 1.2), Error);
    spice::DeckResult failed = sweep(0.0);
    failed.ok = false;
    failed.error = "deck synthetic: ngspice exited with 1";
    EXPECT_THROW(device::compareUnequal(failed, grid, law, geometry, 1.2), Error);
    EXPECT_THROW(device::compareUnequal(sweep(0.0), grid, law, geometry, 1.1), Error);
}

// A point of the fit 3.01% off is not judged, and the same point left out of the fit misses.
TEST(UnequalPlayback, SkipsThePointsOfTheFit)
{
    device::BiasGrid grid;
    grid.count = 4;
    grid.step = 0.4;
    device::CurrentLaw law;
    device::Geometry geometry{1e-6, 130e-9, 1};
    spice::DeckResult result = syntheticSweep(grid, law, geometry, {{grid.index(3, 2), 0.0301}});
    std::vector<bool> skipped(grid.size(), false);
    EXPECT_FALSE(device::compareUnequal(result, grid, law, geometry, 1.2, skipped).met());
    skipped[grid.index(3, 2)] = true;
    device::UnequalPlayback left = device::compareUnequal(result, grid, law, geometry, 1.2, skipped);
    EXPECT_TRUE(left.met());
    EXPECT_EQ(left.spice.size(), 11u);
    skipped.pop_back();
    EXPECT_THROW(device::compareUnequal(result, grid, law, geometry, 1.2, skipped), Error);
}

// The deep-linear region's largest error by magnitude, in either order of a +1% and a -2% point,
// with a larger error just outside the region (|Vds| = 0.32 V, and |Vgs| = VDD - 0.12 V) left alone.
TEST(UnequalPlayback, DeepLinearRegionTakesTheLargestErrorOfEitherSign)
{
    device::BiasGrid grid = device::biasGrid(findCorner("tt_1p20V_27C"));
    device::CurrentLaw law;
    device::Geometry geometry{1e-6, 130e-9, 1};
    int full = 60;
    std::map<int, double> outside = {{grid.index(full, 16), 0.05}, {grid.index(full - 6, 2), 0.05}};
    for (bool swapped : {false, true}) {
        std::map<int, double> offsets = outside;
        offsets[grid.index(full - 1, 2)] = swapped ? -0.02 : 0.01;
        offsets[grid.index(full, 15)] = swapped ? 0.01 : -0.02;
        device::UnequalPlayback playback =
            device::compareUnequal(syntheticSweep(grid, law, geometry, offsets), grid, law, geometry, 1.2);
        device::PointError worst = device::worstError(playback.deepLinear);
        EXPECT_NEAR(worst.percent, -2.0, 1e-9);
        EXPECT_EQ(worst.where, swapped ? "w=1.00u l=0.13u vgs=1.18 vds=0.04" : "w=1.00u l=0.13u vgs=1.20 vds=0.30");
    }
    spice::DeckResult missing = syntheticSweep(grid, law, geometry, {});
    missing.values.erase("real_" + std::to_string(grid.index(full - 2, 3)));
    EXPECT_THROW(device::compareUnequal(missing, grid, law, geometry, 1.2), Error);
}

// A law that missed gets a `missed` line in the model, and one that met gets none.
TEST(UnequalKind, RecordsTheLawsAndTheirMisses)
{
    device::UnequalKindResult met, missed;
    met.law.cell = "sg13g2_a21oi_1";
    met.law.kind = "pmos2_2";
    met.lawMet = true;
    met.playback.spice = met.playback.own = {{0.9, 2.7, "here"}};
    missed = met;
    missed.law.cell = "sg13g2_o21ai_1";
    missed.lawMet = false;
    missed.playback.own = {{1.2, -3.6, "there"}};
    device::DeviceModel model;
    device::recordUnequal(model, {met, missed});
    ASSERT_EQ(model.unequal.size(), 2u);
    ASSERT_EQ(model.missed.size(), 1u);
    EXPECT_EQ(model.missed.at("sg13g2_o21ai_1:pmos2_2:unequal"), "1.200 of the bound (-3.60% of Id) at there");
}

// The committed law of every path of the cell copies; a model without it, or with one fitted on
// other levels, fails before any deck runs.
TEST(UnequalKind, CommittedLawsOfTheCellCopies)
{
    std::string build = buildWithNetlists();
    CellAnalysis cell = a21oi();
    UnequalPath path = a21oiPullUp(cell);
    device::DeviceModel model;
    model.corner = "tt_1p20V_27C";
    model.path = "committed.model";
    model.lines = 40;
    device::CurrentLaw law;
    law.b = 3e-4;
    model.unequal = {entryOf(path, law)};
    std::vector<device::UnequalCase> cases = device::committedUnequal(model, build);
    ASSERT_EQ(cases.size(), 1u);
    EXPECT_EQ(cases[0].law.law.b, 3e-4);
    EXPECT_EQ(cases[0].path.what, path.what);
    EXPECT_EQ(device::unequalDeckName(cases[0], findCorner("tt_1p20V_27C")),
              "unequal_sg13g2_a21oi_1_pmos2_2_tt_1p20V_27C");

    auto failure = [&](const device::DeviceModel& other) {
        try {
            device::committedUnequal(other, build);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    device::DeviceModel lacking = model;
    lacking.unequal.clear();
    std::string message = failure(lacking);
    EXPECT_NE(message.find("committed.model:40: no law sg13g2_a21oi_1:pmos2_2:unequal"), std::string::npos)
        << message;
    EXPECT_NE(message.find("`make models`"), std::string::npos) << message;
    device::DeviceModel narrower = model;
    narrower.unequal[0].upper.fingers = 2;
    message = failure(narrower);
    EXPECT_NE(message.find("in committed.model was fitted on w=2.24u/2 l=0.13u, w=1.12u/2"), std::string::npos)
        << message;
    std::filesystem::remove_all(build);
}

TEST(UnequalCommand, MissingOrGarbledInputsFail)
{
    EXPECT_NE(failureOf({"--corner", "tt_1p20V_m40C", "--models", "tests/cases/none.model"}).find("none.model"),
              std::string::npos);
    EXPECT_NE(failureOf({"--corner", "tt_1p20V_27C", "--models", kCommittedModel}).find("not tt_1p20V_27C"),
              std::string::npos);
    EXPECT_NE(failureOf({"--corner", "nokit_1p20V_27C"}).find("nokit"), std::string::npos);
    EXPECT_NE(failureOf({"--cells", "sg13g2_a21oi_1"}).find("cells"), std::string::npos);

    std::string folder = temporaryFolder("extractcalc-unequal");
    std::string garbled = folder + "/garbled.model";
    std::string text = readFile(kCommittedModel);
    size_t at = text.find("pmos2_2.b ");
    text.replace(at, text.find('\n', at) - at, "pmos2_2.b 0.0x19 A/V^n");
    writeFileAtomic(garbled, text);
    EXPECT_NE(failureOf({"--corner", "tt_1p20V_m40C", "--models", garbled}).find("garbled.model:"),
              std::string::npos);
}
