#include "cell/netlist.h"
#include "cell/reduce.h"
#include "cell/stage.h"
#include "cell/unequal_stack.h"
#include "core/corner.h"
#include "core/error.h"
#include "core/text.h"
#include "device/model_file.h"
#include "device/unequal_playback.h"
#include "spice/runner.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <cmath>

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

void expectGeometry(const device::Geometry& geometry, double width, double length, int fingers)
{
    EXPECT_NEAR(geometry.width, width, 1e-15);
    EXPECT_NEAR(geometry.length, length, 1e-15);
    EXPECT_EQ(geometry.fingers, fingers);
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
// the kind pmos2_2 at P2's geometry with a law of its own. The other two states take pmos2_2 as it is.
TEST(UnequalStack, A21oiPullUpFromTheNetlist)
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
    device::Geometry device{1.12e-6, 130e-9, 1};
    for (timing::Edge edge : {timing::Edge::Rise, timing::Edge::Fall}) {
        SwitchingPair both = switchingPair(cell, arcOf(cell, "B1", edge, {{"A1", false}, {"A2", false}}), kinds, 1.2);
        EXPECT_EQ(both.pullUpKind.name, "pmos2_2");
        expectGeometry(both.pullUp, 1.12e-6, 130e-9, 1);
        EXPECT_EQ(both.pullDownKind.name, "nmos");
        expectGeometry(both.pullDown, 0.74e-6, 130e-9, 1);
        // A wider rail level is a smaller series resistance: at full drive the path carries about a
        // third more than the equal stack, and less than P2 alone.
        double ratio = both.pullUpKind.law.current(device, 1.2, 1.2) / equal.current(device, 1.2, 1.2);
        EXPECT_GT(ratio, 1.2);
        EXPECT_LT(ratio, 1.5);
        EXPECT_LT(both.pullUpKind.law.current(device, 1.2, 1.2), model.kind("pmos").law.current(device, 1.2, 1.2));

        for (bool a1 : {false, true}) {
            SwitchingPair one = switchingPair(cell, arcOf(cell, "B1", edge, {{"A1", a1}, {"A2", !a1}}), kinds, 1.2);
            EXPECT_EQ(one.pullUpKind.name, "pmos2_2");
            expectGeometry(one.pullUp, 1.12e-6, 130e-9, 1);
            EXPECT_EQ(one.pullUpKind.law.b, equal.b);
            EXPECT_EQ(one.pullUpKind.law.series, equal.series);
        }
    }
}

// The equivalent law at one bias point against the two single PMOS in series, solved here by a
// scan of the inner node instead of the bisection of the code, and against ngspice on the kit's
// devices of the path, at the committed model's corner.
TEST(UnequalStack, LawAgainstTheSeriesByHandAndNgspice)
{
    const Corner& corner = findCorner("tt_1p20V_m40C");
    device::DeviceModel model = device::readModelFile(kCommittedModel);
    CellAnalysis cell = a21oi();
    UnequalPath path = a21oiPullUp(cell);
    const device::CurrentLaw& single = model.kind("pmos").law;
    UnequalLaw law = unequalStackLaw(path.stack, single, model.kind("pmos2_1").law, corner.vdd);

    device::Geometry upper{1.12e-6, 130e-9, 1}, lower{2.24e-6, 130e-9, 2};
    double body = bodyCoefficient(single.at(upper), single.at(upper), model.kind("pmos2_1").law.at(upper), corner.vdd);
    EXPECT_DOUBLE_EQ(law.body, body);
    EXPECT_GT(body, 0.0);
    EXPECT_LT(body, 1.0);
    const double vgs = 1.2, vds = 0.6;
    double best = 0.0, smallest = 1e9;
    for (int step = 1; step < 60000; ++step) {
        double inner = vds * step / 60000.0;
        double through = single.current(upper, vgs - (1.0 + body) * inner, vds - inner);
        double below = single.current(lower, corner.vdd, inner);
        if (std::fabs(through - below) < smallest) {
            smallest = std::fabs(through - below);
            best = below;
        }
    }
    double equivalent = law.law.current(upper, vgs, vds);
    EXPECT_NEAR(equivalent, best, 0.01 * best);
    EXPECT_LT(law.targetWorst, 0.5);

    spice::Deck deck = device::unequalDeck("unequal_test_a21oi_" + corner.name, corner, cell, path, law.law);
    spice::DeckResult result = spice::Runner().runOne(deck);
    ASSERT_TRUE(result.ok) << result.error;
    device::BiasGrid grid = device::biasGrid(corner);
    int point = grid.index(static_cast<int>(std::lround(vgs / grid.step)),
                           static_cast<int>(std::lround(vds / grid.step)));
    double real = result.value("real_" + std::to_string(point));
    EXPECT_NEAR(equivalent, real, 0.03 * real);
    EXPECT_NEAR(result.value("law_" + std::to_string(point)), equivalent, 1e-4 * equivalent);
    device::UnequalPlayback playback = device::compareUnequal(result, grid, law.law, upper, corner.vdd);
    EXPECT_TRUE(playback.met()) << playback.worst().ratio << " at " << playback.worst().where;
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
    auto sweep = [&](double offset) {
        spice::DeckResult result;
        result.name = "synthetic";
        result.ok = true;
        result.values["points"] = grid.size();
        for (int gate = 0; gate < grid.count; ++gate)
            for (int drain = 0; drain < grid.count; ++drain) {
                int index = grid.index(gate, drain);
                double current = law.current(geometry, grid.voltage(gate), grid.voltage(drain));
                result.values["real_" + std::to_string(index)] = current;
                double scale = index == grid.index(3, 2) ? 1.0 + offset : 1.0;
                result.values["law_" + std::to_string(index)] = current * scale;
            }
        return result;
    };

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
