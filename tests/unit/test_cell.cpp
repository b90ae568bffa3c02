#include "cell/netlist.h"
#include "cell/reduce.h"
#include "core/error.h"
#include "core/text.h"
#include "device/kind.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <optional>

using namespace ec;
using namespace ec::cell;

namespace {

std::string kitNetlist()
{
    return kitStdcellPath("spice/sg13g2_stdcell.spice");
}

device::CapacitanceModel capacitances(double gateArea, double gateWidth, double overlap, double millerArea,
                                       double junctionArea, double junctionPerimeter, double drainArea)
{
    device::CapacitanceModel model;
    model.gatePerArea = gateArea;
    model.gatePerWidth = gateWidth;
    model.overlapPerWidth = overlap;
    model.millerPerArea = millerArea;
    model.junctionPerArea = junctionArea;
    model.junctionPerPerimeter = junctionPerimeter;
    model.drainPerArea = drainArea;
    return model;
}

DeviceKinds testKinds()
{
    DeviceKinds kinds;
    kinds["nmos"].name = "nmos";
    kinds["nmos"].type = device::Type::Nmos;
    kinds["nmos"].capacitance = capacitances(1e-2, 3e-10, 1e-10, 1e-3, 1e-3, 1e-10, 2e-4);
    kinds["pmos"].name = "pmos";
    kinds["pmos"].type = device::Type::Pmos;
    kinds["pmos"].capacitance = capacitances(1.1e-2, 4e-10, 0.5e-10, 2e-3, 2e-3, 0.5e-10, 1e-4);
    return kinds;
}

bool truth(const CellAnalysis& cell, const std::string& output, std::map<std::string, bool> values)
{
    return cell.evaluate(output, values);
}

}  // namespace

TEST(Netlist, ReadsKitInverter)
{
    Subcircuit inv = readSubcircuit(kitNetlist(), "sg13g2_inv_1");
    EXPECT_EQ(inv.ports, (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
    ASSERT_EQ(inv.devices.size(), 2u);
    const Device& n = inv.devices[0];
    EXPECT_EQ(n.name, "XN0");
    EXPECT_EQ(n.drain, "Y");
    EXPECT_EQ(n.gate, "A");
    EXPECT_EQ(n.source, "VSS");
    EXPECT_EQ(n.bulk, "VSS");
    EXPECT_EQ(n.model, "sg13_lv_nmos");
    EXPECT_DOUBLE_EQ(n.w, 740e-9);
    EXPECT_DOUBLE_EQ(n.l, 130e-9);
    EXPECT_EQ(n.ng, 1);
    EXPECT_DOUBLE_EQ(n.ad, 2.516e-13);
    EXPECT_DOUBLE_EQ(n.ps, 2.16e-6);
    EXPECT_EQ(n.m, 1);
    EXPECT_TRUE(startsWith(inv.text, ".subckt sg13g2_inv_1 Y A VDD VSS\n"));
    EXPECT_NE(inv.text.find(".ends\n"), std::string::npos);
    EXPECT_EQ(inv.text.find("sg13g2_inv_16"), std::string::npos);
}

TEST(Netlist, ContinuationLines)
{
    Subcircuit cell = readSubcircuit("tests/cases/netlist/continued.spice", "cont_inv");
    ASSERT_EQ(cell.devices.size(), 2u);
    EXPECT_DOUBLE_EQ(cell.devices[0].pd, 2.16e-6);
    EXPECT_EQ(cell.devices[0].line, 3);
    EXPECT_EQ(cell.devices[1].ng, 2);
    EXPECT_EQ(cell.devices[1].m, 2);
    EXPECT_DOUBLE_EQ(cell.devices[1].ps, 2.92e-6);
}

TEST(Netlist, GarbledInputsFailWithFileAndLine)
{
    const std::string path = "tests/cases/netlist/garbled.spice";
    auto message = [&](const std::string& cell) {
        try {
            readSubcircuit(path, cell);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    EXPECT_NE(message("bad_param").find(path + ":3:"), std::string::npos) << message("bad_param");
    EXPECT_NE(message("bad_number").find(path + ":7:"), std::string::npos) << message("bad_number");
    EXPECT_NE(message("bad_element").find(path + ":12:"), std::string::npos) << message("bad_element");
    EXPECT_NE(message("bad_model").find("nokit_nmos"), std::string::npos);
    EXPECT_NE(message("no_length").find(path + ":18:"), std::string::npos) << message("no_length");
    EXPECT_NE(message("no_end").find("no .ends"), std::string::npos) << message("no_end");
    EXPECT_THROW(readSubcircuit(path, "missing_cell"), Error);
    EXPECT_THROW(readSubcircuit("tests/cases/netlist/none.spice", "bad_param"), Error);
}

TEST(Netlist, MissingKitRootIsAnError)
{
    std::string saved = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    unsetenv("PDK_ROOT");
    EXPECT_THROW(kitStdcellPath("spice/sg13g2_stdcell.spice"), Error);
    setenv("PDK_ROOT", saved.c_str(), 1);
}

TEST(Reduce, InverterFunctionArcsAndPair)
{
    CellAnalysis inv = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_inv_1"));
    EXPECT_EQ(inv.inputs, std::vector<std::string>{"A"});
    EXPECT_EQ(inv.outputs, std::vector<std::string>{"Y"});
    ASSERT_EQ(inv.stages.size(), 1u);
    EXPECT_EQ(inv.functions.at("Y").liberty(), "!A");
    EXPECT_EQ(inv.timingSense("A", "Y"), "negative_unate");
    ASSERT_EQ(inv.arcs.size(), 2u);

    DeviceKinds kinds = testKinds();
    for (const Arc& arc : inv.arcs) {
        EXPECT_TRUE(arc.singleStage);
        EXPECT_TRUE(arc.sideState.empty());
        EXPECT_NE(arc.inputEdge, arc.outputEdge);
        SwitchingPair pair = switchingPair(inv, arc, kinds, {}, 1.2);
        EXPECT_DOUBLE_EQ(pair.vdd, 1.2);
        EXPECT_EQ(pair.pullDownKind.name, "nmos");
        EXPECT_EQ(pair.pullUpKind.name, "pmos");
        EXPECT_DOUBLE_EQ(pair.pullDown.width, 740e-9);
        EXPECT_DOUBLE_EQ(pair.pullDown.length, 130e-9);
        EXPECT_DOUBLE_EQ(pair.pullUp.width, 1.12e-6);
        EXPECT_EQ(pair.pullUp.fingers, 1);
        // hand values from the kit's ad, pd and the test capacitance models
        EXPECT_NEAR(pair.outputCapacitance, 1.53900e-15, 1e-21);
        EXPECT_NEAR(pair.millerCapacitance, 5.174e-16, 1e-21);
    }
    EXPECT_NEAR(pinCapacitance(inv, "A", kinds), 3.7510e-15, 1e-21);
    EXPECT_THROW(pinCapacitance(inv, "Y", kinds), Error);

    kinds.erase("pmos");
    EXPECT_THROW(switchingPair(inv, inv.arcs[0], kinds, {}, 1.2), Error);
}

TEST(Reduce, FunctionsOfTheOtherCells)
{
    CellAnalysis nand2 = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_nand2_2"));
    EXPECT_EQ(nand2.functions.at("Y").liberty(), "!(A&B)");
    EXPECT_EQ(nand2.arcs.size(), 4u);
    for (const Arc& arc : nand2.arcs)
        EXPECT_TRUE(arc.sideState.begin()->second);

    CellAnalysis nor3 = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_nor3_1"));
    EXPECT_EQ(nor3.functions.at("Y").liberty(), "!(A|B|C)");
    EXPECT_EQ(nor3.arcs.size(), 6u);

    CellAnalysis a21oi = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_a21oi_1"));
    EXPECT_EQ(a21oi.inputs, (std::vector<std::string>{"A1", "A2", "B1"}));
    // B1 switches Y with A1&A2 false in three side states; A1 and A2 in one each
    EXPECT_EQ(a21oi.arcs.size(), 2u * (3 + 1 + 1));
    for (int code = 0; code < 8; ++code) {
        bool a1 = code & 4, a2 = code & 2, b1 = code & 1;
        EXPECT_EQ(truth(a21oi, "Y", {{"A1", a1}, {"A2", a2}, {"B1", b1}}), !((a1 && a2) || b1));
    }

    CellAnalysis mux2 = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_mux2_1"));
    EXPECT_EQ(mux2.stages.size(), 3u);
    EXPECT_EQ(mux2.timingSense("S", "X"), "non_unate");
    EXPECT_EQ(mux2.timingSense("A0", "X"), "positive_unate");
    for (int code = 0; code < 8; ++code) {
        bool a0 = code & 4, a1 = code & 2, s = code & 1;
        EXPECT_EQ(truth(mux2, "X", {{"A0", a0}, {"A1", a1}, {"S", s}}), s ? a1 : a0);
    }

    CellAnalysis buf8 = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_buf_8"));
    EXPECT_EQ(buf8.functions.at("X").liberty(), "A");
    EXPECT_EQ(buf8.stages.size(), 2u);
    EXPECT_EQ(buf8.stages[0].output, "net1");
    for (const Arc& arc : buf8.arcs)
        EXPECT_FALSE(arc.singleStage);
}

// nand2_2 through its two-high NMOS stack: A switches at the output end (nmos2_2), B at the ground
// end (nmos2_1). B's arcs keep net1 as an inner node of the pull-down path on both edges, since A
// holds it to the output. Before A rises, B holds net1 at ground, and A's arcs keep it as a
// precharged node under A.
TEST(Reduce, Nand2ThroughItsStack)
{
    DeviceKinds kinds = testKinds();
    CellAnalysis nand2 = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_nand2_2"));
    auto arcOf = [&](const std::string& input, timing::Edge output) {
        for (const Arc& arc : nand2.arcs)
            if (arc.input == input && arc.outputEdge == output)
                return arc;
        throw Error("no arc");
    };
    try {
        switchingPair(nand2, arcOf("A", timing::Edge::Fall), kinds, {}, 1.2);
        ADD_FAILURE() << "reduced without the stack kind";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("needs device kind nmos2_2"), std::string::npos) << error.what();
    }

    for (const char* name : {"nmos2_1", "nmos2_2"}) {
        kinds[name] = kinds["nmos"];
        kinds[name].name = name;
    }
    SwitchingPair fallA = switchingPair(nand2, arcOf("A", timing::Edge::Fall), kinds, {}, 1.2);
    SwitchingPair fallB = switchingPair(nand2, arcOf("B", timing::Edge::Fall), kinds, {}, 1.2);
    SwitchingPair riseA = switchingPair(nand2, arcOf("A", timing::Edge::Rise), kinds, {}, 1.2);
    EXPECT_EQ(fallA.pullDownKind.name, "nmos2_2");
    EXPECT_EQ(fallB.pullDownKind.name, "nmos2_1");
    EXPECT_EQ(riseA.pullDownKind.name, "nmos2_2");
    EXPECT_EQ(riseA.pullUpKind.name, "pmos");
    EXPECT_EQ(fallA.pullUpKind.name, "pmos");
    // one device's geometry: 1.44 um in two fingers, and one PMOS of 2.24 um for the pull-up
    EXPECT_DOUBLE_EQ(fallA.pullDown.width, 1.44e-6);
    EXPECT_EQ(fallA.pullDown.fingers, 2);
    EXPECT_DOUBLE_EQ(fallA.pullUp.width, 2.24e-6);

    // net1: XN1's drain and XN0's source, with both devices' overlaps, and XN1's coupling to B
    const device::CapacitanceModel& n = kinds["nmos"].capacitance;
    device::Geometry device{1.44e-6, 130e-9, 2};
    double net1 = device::junctionCapacitance(n, device, 2.736e-13, 2.2e-06) +
                  device::junctionCapacitance(n, device, 4.896e-13, 4.24e-06) + 2 * n.overlapPerWidth * 1.44e-6;
    SwitchingPair riseB = switchingPair(nand2, arcOf("B", timing::Edge::Rise), kinds, {}, 1.2);
    for (const SwitchingPair* pair : {&fallB, &riseB}) {
        ASSERT_TRUE(pair->pullDownInner.has_value());
        EXPECT_FALSE(pair->pullUpInner.has_value());
        EXPECT_EQ(pair->pullDownInner->lowerKind.name, "nmos");
        EXPECT_EQ(pair->pullDownInner->upperKind.name, "nmos");
        EXPECT_DOUBLE_EQ(pair->pullDownInner->geometry.width, 1.44e-6);
        EXPECT_NEAR(pair->pullDownInner->capacitance, net1, 1e-6 * net1);
        EXPECT_DOUBLE_EQ(pair->pullDownInner->millerCapacitance, device::millerCapacitance(n, device));
        // The stack kind here is the single law itself, which two devices in series never reach
        EXPECT_EQ(pair->pullDownInner->body, 0.0);
        EXPECT_DOUBLE_EQ(pair->outputCapacitance, fallA.outputCapacitance);
    }
    EXPECT_FALSE(fallA.pullDownInner.has_value());
    EXPECT_FALSE(riseA.pullDownInner.has_value());
    EXPECT_DOUBLE_EQ(riseA.outputCapacitance, fallA.outputCapacitance);

    // A's gate couples into net1 through XN0's gate charge less its share toward the drain
    double coupling = device::gateCapacitance(n, device) - device::millerCapacitance(n, device);
    for (const SwitchingPair* pair : {&fallA, &riseA}) {
        ASSERT_TRUE(pair->pullDownPrecharged.has_value());
        EXPECT_FALSE(pair->pullUpPrecharged.has_value());
        EXPECT_EQ(pair->pullDownPrecharged->lowerKind.name, "nmos");
        EXPECT_EQ(pair->pullDownPrecharged->upperKind.name, "nmos");
        EXPECT_DOUBLE_EQ(pair->pullDownPrecharged->geometry.width, 1.44e-6);
        EXPECT_NEAR(pair->pullDownPrecharged->capacitance, net1, 1e-6 * net1);
        EXPECT_NEAR(pair->pullDownPrecharged->couplingCapacitance, coupling, 1e-6 * coupling);
        EXPECT_GT(coupling, 0.0);
        EXPECT_EQ(pair->pullDownPrecharged->body, 0.0);
        EXPECT_EQ(pair->derivedFrom, (std::vector<std::string>{"nmos", "nmos"}));
    }
    for (const SwitchingPair* pair : {&fallB, &riseB}) {
        EXPECT_FALSE(pair->pullDownPrecharged.has_value());
        EXPECT_FALSE(pair->pullUpPrecharged.has_value());
        EXPECT_TRUE(pair->derivedFrom.empty());
    }

    CellAnalysis buf8 = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_buf_8"));
    EXPECT_THROW(switchingPair(buf8, buf8.arcs[0], kinds, {}, 1.2), Error);

    // A copy whose XN0 has twice the length: the stack takes the mean of its levels' lengths. A copy
    // whose XN0 is wider: A's path, switching at the output, keeps its kind's name with its unequal
    // law at XN0's geometry, and B's path, which keeps its inner node, is an error.
    std::string text = readSubcircuit(kitNetlist(), "sg13g2_nand2_2").text;
    std::string longer = text;
    size_t at = longer.find("l=130.00n", longer.find("XN0"));
    longer.replace(at, 9, "l=260.00n");
    CellAnalysis stretched = analyzeCell(parseSubcircuit(longer, "sg13g2_nand2_2", "stretched.spice"));
    SwitchingPair stretchedFall = switchingPair(stretched, arcOf("A", timing::Edge::Fall), kinds, {}, 1.2);
    EXPECT_NEAR(stretchedFall.pullDown.length, 195e-9, 1e-15);
    EXPECT_DOUBLE_EQ(switchingPair(stretched, arcOf("A", timing::Edge::Rise), kinds, {}, 1.2).pullUp.length, 130e-9);
    std::string wider = text;
    at = wider.find("w=1.44u", wider.find("XN0"));
    wider.replace(at, 7, "w=2.00u");
    CellAnalysis widened = analyzeCell(parseSubcircuit(wider, "sg13g2_nand2_2", "widened.spice"));
    UnequalLaws widenedLaw = {{"sg13g2_nand2_2", "nmos2_2", {1.44e-6, 130e-9, 2}, {2.00e-6, 130e-9, 2}, {}}};
    SwitchingPair widenedFall = switchingPair(widened, arcOf("A", timing::Edge::Fall), kinds, widenedLaw, 1.2);
    EXPECT_EQ(widenedFall.pullDownKind.name, "nmos2_2");
    EXPECT_DOUBLE_EQ(widenedFall.pullDown.width, 2.00e-6);
    EXPECT_EQ(widenedFall.pullDown.fingers, 2);
    EXPECT_FALSE(widenedFall.pullDownPrecharged.has_value());
    EXPECT_THROW(switchingPair(widened, arcOf("B", timing::Edge::Fall), kinds, widenedLaw, 1.2), Error);
}

// Where each switching position of a stack keeps its inner node: under the top level, with the
// levels below it as the stack one level shorter.
TEST(Reduce, InnerSplitOfEachSwitchingPosition)
{
    auto split = [](const std::string& name) { return innerSplit(device::parseKindName(name)); };
    for (const char* name : {"nmos", "pmos", "nmos2_2", "pmos3_3"})
        EXPECT_FALSE(split(name).has_value()) << name;

    std::optional<InnerSplit> nand = split("nmos2_1");
    ASSERT_TRUE(nand.has_value());
    EXPECT_EQ(nand->first, 0u);
    EXPECT_EQ(nand->level, 0u);
    EXPECT_EQ(nand->lower.text(), "nmos");
    EXPECT_EQ(nand->upper.text(), "nmos");

    // At the rail the node also carries the switching device's drain, one net below it
    std::optional<InnerSplit> rail = split("pmos3_1");
    ASSERT_TRUE(rail.has_value());
    EXPECT_EQ(rail->first, 0u);
    EXPECT_EQ(rail->level, 1u);
    EXPECT_EQ(rail->lower.text(), "pmos2_1");
    EXPECT_EQ(rail->upper.text(), "pmos");

    std::optional<InnerSplit> middle = split("pmos3_2");
    ASSERT_TRUE(middle.has_value());
    EXPECT_EQ(middle->first, 1u);
    EXPECT_EQ(middle->level, 1u);
    EXPECT_EQ(middle->lower.text(), "pmos2_2");
    EXPECT_EQ(middle->upper.text(), "pmos");

    std::optional<InnerSplit> four = split("nmos4_2");
    ASSERT_TRUE(four.has_value());
    EXPECT_EQ(four->first, 1u);
    EXPECT_EQ(four->level, 2u);
    EXPECT_EQ(four->lower.text(), "nmos3_2");
    EXPECT_EQ(four->upper.text(), "nmos");
}

// Where a path that switches at its top level keeps its precharged node: under the switching device,
// with every level below it as the stack one level shorter at full gate drive.
TEST(Reduce, PrechargedSplitOfEachSwitchingPosition)
{
    auto split = [](const std::string& name) { return prechargedSplit(device::parseKindName(name)); };
    for (const char* name : {"nmos", "pmos", "nmos2_1", "pmos3_1", "pmos3_2", "nmos4_3"})
        EXPECT_FALSE(split(name).has_value()) << name;

    std::optional<InnerSplit> nand = split("nmos2_2");
    ASSERT_TRUE(nand.has_value());
    EXPECT_EQ(nand->first, 0u);
    EXPECT_EQ(nand->level, 0u);
    EXPECT_EQ(nand->lower.text(), "nmos");
    EXPECT_EQ(nand->upper.text(), "nmos");

    std::optional<InnerSplit> nor = split("pmos3_3");
    ASSERT_TRUE(nor.has_value());
    EXPECT_EQ(nor->first, 0u);
    EXPECT_EQ(nor->level, 1u);
    EXPECT_EQ(nor->lower.text(), "pmos2_1");
    EXPECT_EQ(nor->upper.text(), "pmos");

    std::optional<InnerSplit> four = split("nmos4_4");
    ASSERT_TRUE(four.has_value());
    EXPECT_EQ(four->level, 2u);
    EXPECT_EQ(four->lower.text(), "nmos3_1");
}

// nor3_1's rises open the three-high PMOS stack. A (at VDD) and B (in the middle) keep net2 as
// the inner node, A's with net3 counted on it and B's without, because A holds net3 at VDD
// before B falls. C switches at the output and keeps net2 as a precharged node, with net3 at half
// its weight. The falls keep the same nodes on the closing side.
TEST(Reduce, Nor3ThroughItsThreeHighStack)
{
    DeviceKinds kinds = testKinds();
    CellAnalysis nor3 = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_nor3_1"));
    auto arcOf = [&](const std::string& input, timing::Edge output) {
        for (const Arc& arc : nor3.arcs)
            if (arc.input == input && arc.outputEdge == output)
                return arc;
        throw Error("no arc");
    };
    kinds["pmos2_1"] = kinds["pmos"];
    kinds["pmos2_1"].name = "pmos2_1";
    for (const char* name : {"pmos3_1", "pmos3_2", "pmos3_3"}) {
        kinds[name] = kinds["pmos"];
        kinds[name].name = name;
    }
    try {
        switchingPair(nor3, arcOf("B", timing::Edge::Rise), kinds, {}, 1.2);
        ADD_FAILURE() << "reduced without the lower part's stack kind";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("needs device kind pmos2_2"), std::string::npos) << error.what();
    }
    kinds["pmos2_2"] = kinds["pmos"];
    kinds["pmos2_2"].name = "pmos2_2";

    // net2: XP1's drain and XP2's source; net3: XP0's drain and XP1's source, each with both overlaps
    const device::CapacitanceModel& p = kinds["pmos"].capacitance;
    device::Geometry device{1.12e-6, 130e-9, 1};
    double junction = device::junctionCapacitance(p, device, 3.808e-13, 2.92e-06);
    double net = 2 * junction + 2 * p.overlapPerWidth * 1.12e-6;
    double miller = device::millerCapacitance(p, device);

    SwitchingPair riseC = switchingPair(nor3, arcOf("C", timing::Edge::Rise), kinds, {}, 1.2);
    EXPECT_EQ(riseC.pullUpKind.name, "pmos3_3");
    EXPECT_FALSE(riseC.pullUpInner.has_value());
    EXPECT_FALSE(riseC.pullDownInner.has_value());
    SwitchingPair fallC = switchingPair(nor3, arcOf("C", timing::Edge::Fall), kinds, {}, 1.2);
    double coupling = device::gateCapacitance(p, device) - device::millerCapacitance(p, device);
    for (const SwitchingPair* pair : {&riseC, &fallC}) {
        ASSERT_TRUE(pair->pullUpPrecharged.has_value());
        EXPECT_FALSE(pair->pullDownPrecharged.has_value());
        EXPECT_EQ(pair->pullUpPrecharged->lowerKind.name, "pmos2_1");
        EXPECT_EQ(pair->pullUpPrecharged->upperKind.name, "pmos");
        EXPECT_DOUBLE_EQ(pair->pullUpPrecharged->geometry.width, 1.12e-6);
        EXPECT_NEAR(pair->pullUpPrecharged->capacitance, 1.5 * net, 1e-6 * net);
        EXPECT_NEAR(pair->pullUpPrecharged->couplingCapacitance, coupling, 1e-6 * coupling);
        // The parts' kinds stand beside the path's, so a miss of either leaves the cell out
        EXPECT_EQ(pair->derivedFrom, (std::vector<std::string>{"pmos2_1", "pmos"}));
        EXPECT_DOUBLE_EQ(pair->outputCapacitance, riseC.outputCapacitance);
    }

    struct Expected {
        const char* input;
        const char* lower;
        double capacitance;
    };
    for (const Expected& expected : {Expected{"A", "pmos2_1", 2 * net}, Expected{"B", "pmos2_2", net}}) {
        for (timing::Edge edge : {timing::Edge::Rise, timing::Edge::Fall}) {
            SwitchingPair pair = switchingPair(nor3, arcOf(expected.input, edge), kinds, {}, 1.2);
            SCOPED_TRACE(std::string(expected.input) + (edge == timing::Edge::Rise ? " rise" : " fall"));
            EXPECT_EQ(pair.pullUpKind.name, std::string("pmos3_") + (expected.input[0] == 'A' ? "1" : "2"));
            EXPECT_EQ(pair.pullDownKind.name, "nmos");
            EXPECT_FALSE(pair.pullDownInner.has_value());
            EXPECT_FALSE(pair.pullUpPrecharged.has_value());
            ASSERT_TRUE(pair.pullUpInner.has_value());
            EXPECT_EQ(pair.pullUpInner->lowerKind.name, expected.lower);
            EXPECT_EQ(pair.pullUpInner->upperKind.name, "pmos");
            EXPECT_DOUBLE_EQ(pair.pullUpInner->geometry.width, 1.12e-6);
            EXPECT_NEAR(pair.pullUpInner->capacitance, expected.capacitance, 1e-6 * expected.capacitance);
            EXPECT_DOUBLE_EQ(pair.pullUpInner->millerCapacitance, miller);
            // Neither inner net is left on the output
            EXPECT_DOUBLE_EQ(pair.outputCapacitance, riseC.outputCapacitance);
        }
    }
}

TEST(Reduce, ParallelDevicesAddWidths)
{
    // nor3 output rise is a stack; its falls open one device and close the pull-up stack
    CellAnalysis nor3 = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_nor3_1"));
    EXPECT_THROW(switchingPair(nor3, nor3.arcs[0], testKinds(), {}, 1.2), Error);

    std::string text = readFile("tests/cases/netlist/continued.spice");
    CellAnalysis inv = analyzeCell(parseSubcircuit(text, "cont_inv", "continued.spice"));
    SwitchingPair pair = switchingPair(inv, inv.arcs[0], testKinds(), {}, 1.2);
    EXPECT_DOUBLE_EQ(pair.pullUp.width, 2 * 1.12e-6);
    EXPECT_EQ(pair.pullUp.fingers, 4);
}

// Each output's level by conduction alone, over every input vector, against the Liberty function
// read back from the text the writer puts in the library.
TEST(Reduce, ConductionEqualsTheLibertyFunctionOfEveryCell)
{
    for (const char* name :
         {"sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_nor3_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_buf_8"}) {
        CellAnalysis cell = analyzeCell(readSubcircuit(kitNetlist(), name));
        for (unsigned code = 0; code < (1u << cell.inputs.size()); ++code) {
            std::map<std::string, bool> inputs;
            for (size_t i = 0; i < cell.inputs.size(); ++i)
                inputs[cell.inputs[i]] = (code >> i) & 1u;
            std::map<std::string, bool> levels = cell.conduct(inputs);
            for (const std::string& output : cell.outputs) {
                Expr written = Expr::parseLiberty(cell.functions.at(output).liberty());
                EXPECT_EQ(written.evaluate(inputs), levels.at(output)) << name << " " << output << " code " << code;
            }
        }
    }
}

TEST(Expr, ParsesLibertyFunctions)
{
    std::map<std::string, bool> values = {{"A", true}, {"B", false}, {"C", true}};
    EXPECT_EQ(Expr::parseLiberty("!(A&B)").liberty(), "!(A&B)");
    EXPECT_EQ(Expr::parseLiberty("(A1&A2)|B1").liberty(), "(A1&A2)|B1");
    EXPECT_FALSE(Expr::parseLiberty("A B").evaluate(values));
    EXPECT_TRUE(Expr::parseLiberty("A*C").evaluate(values));
    EXPECT_TRUE(Expr::parseLiberty("B + C").evaluate(values));
    EXPECT_TRUE(Expr::parseLiberty("B'").evaluate(values));
    EXPECT_FALSE(Expr::parseLiberty("(A C)'").evaluate(values));
    EXPECT_TRUE(Expr::parseLiberty("!B&!!A").evaluate(values));
    for (const char* garbled : {"", "A&", "(A|B", "A|B)", "A^B", "A&&B", "!"})
        EXPECT_THROW(Expr::parseLiberty(garbled), Error) << garbled;
}

TEST(Reduce, ConductionNeedsEveryInput)
{
    CellAnalysis inv = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_inv_1"));
    EXPECT_FALSE(inv.conduct({{"A", true}}).at("Y"));
    EXPECT_THROW(inv.conduct({}), Error);
}

TEST(Reduce, ContentionIsAnError)
{
    EXPECT_THROW(analyzeCell(readSubcircuit("tests/cases/netlist/contention.spice", "fight")), Error);
}

namespace ec {
int runNetlists(const std::vector<std::string>& args);
}

TEST(NetlistsCommand, CopiesTextUnchanged)
{
    ASSERT_EQ(runNetlists({"--cells", "sg13g2_inv_1,sg13g2_mux2_1"}), 0);
    for (const std::string& name : {"sg13g2_inv_1", "sg13g2_mux2_1"}) {
        std::string copy = readFile("build/netlists/" + name + ".spice");
        size_t firstEnd = copy.find('\n');
        EXPECT_TRUE(startsWith(copy, "* " + name + " copied by extractcalc netlists from $PDK_ROOT/"));
        EXPECT_EQ(copy.substr(firstEnd + 1), readSubcircuit(kitNetlist(), name).text);
        EXPECT_EQ(readSubcircuit("build/netlists/" + name + ".spice", name).devices.size(),
                  readSubcircuit(kitNetlist(), name).devices.size());
    }
    EXPECT_THROW(runNetlists({"--cells", "sg13g2_nokit_1"}), Error);
    EXPECT_THROW(runNetlists({"--cell", "sg13g2_inv_1"}), Error);

    std::string saved = std::getenv("PDK_ROOT");
    unsetenv("PDK_ROOT");
    EXPECT_THROW(runNetlists({}), Error);
    setenv("PDK_ROOT", saved.c_str(), 1);
}

namespace {

DeviceKinds stackKinds()
{
    DeviceKinds kinds = testKinds();
    for (const char* name : {"nmos2_1", "nmos2_2", "pmos2_1", "pmos2_2"}) {
        kinds[name] = kinds[name[0] == 'n' ? "nmos" : "pmos"];
        kinds[name].name = name;
    }
    return kinds;
}

bool sideIs(const Arc& arc, const std::map<std::string, bool>& state)
{
    for (const auto& [pin, value] : state)
        if (!arc.sideState.count(pin) || arc.sideState.at(pin) != value)
            return false;
    return true;
}

}  // namespace

// a21oi_1's B1 arcs with A1 high and A2 low hang net1 on Y through XN1, with XN2 off below it, on
// both edges. The A arcs hold net1 on their path, and B1's other side states leave it off Y.
TEST(Reduce, A21oiKeepsItsSideNet)
{
    DeviceKinds kinds = stackKinds();
    CellAnalysis a21oi = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_a21oi_1"));
    const device::CapacitanceModel& n = kinds["nmos"].capacitance;
    device::Geometry device{0.74e-6, 130e-9, 1};
    double net1 = 2 * device::junctionCapacitance(n, device, 2.516e-13, 2.16e-06) + 2 * n.overlapPerWidth * 0.74e-6;
    int kept = 0;
    for (const Arc& arc : a21oi.arcs) {
        // With A1 and A2 low, B1's pull-up levels differ in width and take a law fitted to real ones
        if (arc.input == "B1" && sideIs(arc, {{"A1", false}, {"A2", false}}))
            continue;
        SCOPED_TRACE(arc.input + (arc.outputEdge == timing::Edge::Rise ? " rise" : " fall"));
        SwitchingPair pair = switchingPair(a21oi, arc, kinds, {}, 1.2);
        if (arc.input != "B1" || !sideIs(arc, {{"A1", true}, {"A2", false}})) {
            EXPECT_FALSE(pair.side.has_value());
            continue;
        }
        ++kept;
        ASSERT_TRUE(pair.side.has_value());
        EXPECT_EQ(pair.side->joinKind.name, "nmos");
        EXPECT_DOUBLE_EQ(pair.side->join.width, 0.74e-6);
        ASSERT_TRUE(pair.side->leak.has_value());
        EXPECT_DOUBLE_EQ(pair.side->leak->width, 0.74e-6);
        EXPECT_NEAR(pair.side->capacitance, net1, 1e-6 * net1);
        // The stack kind here is the single law itself, which two devices in series never reach
        EXPECT_EQ(pair.side->body, 0.0);
        EXPECT_NE(std::find(pair.derivedFrom.begin(), pair.derivedFrom.end(), "nmos2_1"), pair.derivedFrom.end());

        // net1 is not counted on the output as well
        for (const Arc& other : a21oi.arcs)
            if (other.input == "B1" && other.outputEdge == arc.outputEdge && sideIs(other, {{"A1", false}, {"A2", true}}))
                EXPECT_DOUBLE_EQ(pair.outputCapacitance, switchingPair(a21oi, other, kinds, {}, 1.2).outputCapacitance);
    }
    EXPECT_EQ(kept, 2);
}

// o21ai_1's B1 arcs with A1 high and A2 low hang net14 on Y through the PMOS XP1, with XP0 off
// above it.
TEST(Reduce, PmosSideNet)
{
    DeviceKinds kinds = stackKinds();
    CellAnalysis o21ai = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_o21ai_1"));
    int kept = 0;
    for (const Arc& arc : o21ai.arcs) {
        if (arc.input != "B1" || !sideIs(arc, {{"A1", true}, {"A2", false}}))
            continue;
        SwitchingPair pair = switchingPair(o21ai, arc, kinds, {}, 1.2);
        ASSERT_TRUE(pair.side.has_value());
        EXPECT_EQ(pair.side->joinKind.name, "pmos");
        EXPECT_EQ(pair.side->joinKind.type, device::Type::Pmos);
        EXPECT_DOUBLE_EQ(pair.side->join.length, 150e-9);
        ASSERT_TRUE(pair.side->leak.has_value());
        EXPECT_NE(std::find(pair.derivedFrom.begin(), pair.derivedFrom.end(), "pmos2_1"), pair.derivedFrom.end());
        ++kept;
    }
    EXPECT_EQ(kept, 2);
}

// Made-up AOI cells: a net behind the side net counts on it and may leak to the rail, while two
// side nets, and a side net whose way to the rail passes an off device into another net, are errors
// rather than a node left out.
TEST(Reduce, SideNetsTheSolverCannotKeep)
{
    const std::string pullUp = "XP0 Y A m VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n";
    const std::string chain = ".subckt chained Y A B C D VDD VSS\n" + pullUp +
                              "XP1 m B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n"
                              "XP2 m C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n"
                              "XP3 m D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n"
                              "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n"
                              "XN1 Y B n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n"
                              "XN2 n1 C n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n"
                              "XN3 n2 D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n.ends\n";
    const std::string twice = ".subckt twice Y A B C VDD VSS\n" + pullUp +
                              "XP1 m B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n"
                              "XP2 m C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n"
                              "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n"
                              "XN1 Y B n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n"
                              "XN2 n1 C VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n"
                              "XN3 Y B n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n"
                              "XN4 n2 C VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n.ends\n";
    DeviceKinds kinds = stackKinds();
    const device::CapacitanceModel& n = kinds["nmos"].capacitance;
    CellAnalysis chained = analyzeCell(parseSubcircuit(chain, "chained", "chained.spice"));
    CellAnalysis doubled = analyzeCell(parseSubcircuit(twice, "twice", "twice.spice"));
    auto arcOf = [](const CellAnalysis& cell, const std::map<std::string, bool>& state) {
        for (const Arc& arc : cell.arcs)
            if (arc.input == "A" && arc.outputEdge == timing::Edge::Fall && sideIs(arc, state))
                return arc;
        throw Error("no arc");
    };

    SwitchingPair both = switchingPair(chained, arcOf(chained, {{"B", true}, {"C", true}, {"D", false}}), kinds, {}, 1.2);
    ASSERT_TRUE(both.side.has_value());
    ASSERT_TRUE(both.side->leak.has_value());
    double n1 = 0.0, n2 = 0.0;
    for (const Device& device : chained.netlist.devices) {
        device::Geometry geometry{device.w, device.l, device.ng};
        double junction = device::junctionCapacitance(n, geometry, 0.0, 0.0) + n.overlapPerWidth * device.w;
        if (device.source == "n1" || device.drain == "n1")
            n1 += junction;
        if (device.source == "n2" || device.drain == "n2")
            n2 += junction;
    }
    EXPECT_NEAR(both.side->capacitance, n1 + n2, 1e-6 * (n1 + n2));

    // XP2 and XP3 conduct in parallel under XP0 in that state
    UnequalLaws chainedLaw = {{"chained", "pmos2_2", {2.24e-6, 130e-9, 2}, {1.12e-6, 130e-9, 1}, {}}};
    try {
        switchingPair(chained, arcOf(chained, {{"B", true}, {"C", false}, {"D", false}}), kinds, chainedLaw, 1.2);
        ADD_FAILURE() << "reduced a side net whose way to the rail passes another net";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("has XN2, which is neither on nor an off nmos to VSS"), std::string::npos)
            << error.what();
    }
    try {
        switchingPair(doubled, arcOf(doubled, {{"B", true}, {"C", false}}), kinds, {}, 1.2);
        ADD_FAILURE() << "reduced an output with two side nets";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("2 side nets hang on the output of A to Y"), std::string::npos)
            << error.what();
    }
    EXPECT_FALSE(switchingPair(doubled, arcOf(doubled, {{"B", false}, {"C", true}}), kinds, {}, 1.2).side.has_value());
}

// The devices held on through an edge load the kept nodes that they touch: the top device of a path
// that switches below it sits between the output and the inner node, the lower devices of a
// precharged node between the rail and the node, and a side net's joining device between the output
// and the side node. A held device with an end on a net that no node keeps is left out.
TEST(Reduce, HeldChannelsOnTheKeptNodes)
{
    DeviceKinds kinds = stackKinds();
    for (const char* name : {"pmos3_1", "pmos3_2", "pmos3_3"}) {
        kinds[name] = kinds["pmos"];
        kinds[name].name = name;
    }
    using Node = HeldChannel::Node;
    struct Seen {
        Node first, second;
        double firstShare, secondShare;
    };
    auto ends = [](const SwitchingPair& pair) {
        std::vector<Seen> seen;
        for (const HeldChannel& held : pair.held) {
            EXPECT_GT(held.geometry.width * held.geometry.length, 0.0);
            seen.push_back({held.ends[0].node, held.ends[1].node, held.ends[0].share, held.ends[1].share});
        }
        return seen;
    };
    auto arcOf = [](const CellAnalysis& cell, const std::string& input, timing::Edge output,
                    const std::map<std::string, bool>& state = {}) {
        for (const Arc& arc : cell.arcs)
            if (arc.input == input && arc.outputEdge == output && sideIs(arc, state))
                return arc;
        throw Error("no arc");
    };

    CellAnalysis inv = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_inv_1"));
    for (const Arc& arc : inv.arcs)
        EXPECT_TRUE(switchingPair(inv, arc, kinds, {}, 1.2).held.empty());

    // nor3_1: XP2 (C) from Y to net2, XP1 (B) from net2 to net3, both counted on net2 for A
    CellAnalysis nor3 = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_nor3_1"));
    for (timing::Edge edge : {timing::Edge::Rise, timing::Edge::Fall}) {
        SwitchingPair pair = switchingPair(nor3, arcOf(nor3, "A", edge), kinds, {}, 1.2);
        std::vector<Seen> seen = ends(pair);
        ASSERT_EQ(seen.size(), 2u);
        EXPECT_EQ(seen[0].first, Node::Output);
        EXPECT_EQ(seen[0].second, Node::PullUp);
        EXPECT_EQ(seen[1].first, Node::PullUp);
        EXPECT_EQ(seen[1].second, Node::PullUp);
        EXPECT_EQ(pair.held[0].kind.name, "pmos");
        EXPECT_DOUBLE_EQ(pair.held[0].body, pair.pullUpInner->body);
    }
    // For B, XP0 ends on net3, which no node keeps
    std::vector<Seen> riseB = ends(switchingPair(nor3, arcOf(nor3, "B", timing::Edge::Rise), kinds, {}, 1.2));
    ASSERT_EQ(riseB.size(), 1u);
    EXPECT_EQ(riseB[0].first, Node::Output);
    // For C, net3 counts on the precharged net2 at half its level
    std::vector<Seen> riseC = ends(switchingPair(nor3, arcOf(nor3, "C", timing::Edge::Rise), kinds, {}, 1.2));
    ASSERT_EQ(riseC.size(), 2u);
    EXPECT_EQ(riseC[0].first, Node::PullUp);
    EXPECT_DOUBLE_EQ(riseC[0].firstShare, 1.0);
    EXPECT_DOUBLE_EQ(riseC[0].secondShare, 0.5);
    EXPECT_EQ(riseC[1].first, Node::PullUp);
    EXPECT_DOUBLE_EQ(riseC[1].firstShare, 0.5);
    EXPECT_EQ(riseC[1].second, Node::Supply);

    // nand2_2: XN0 (A) from Y to net1 on B's arcs, XN1 (B) from net1 to ground on A's
    CellAnalysis nand2 = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_nand2_2"));
    std::vector<Seen> fallB = ends(switchingPair(nand2, arcOf(nand2, "B", timing::Edge::Fall), kinds, {}, 1.2));
    ASSERT_EQ(fallB.size(), 1u);
    EXPECT_EQ(fallB[0].first, Node::Output);
    EXPECT_EQ(fallB[0].second, Node::PullDown);
    std::vector<Seen> fallA = ends(switchingPair(nand2, arcOf(nand2, "A", timing::Edge::Fall), kinds, {}, 1.2));
    ASSERT_EQ(fallA.size(), 1u);
    EXPECT_EQ(fallA[0].first, Node::PullDown);
    EXPECT_EQ(fallA[0].second, Node::Ground);
    EXPECT_EQ(switchingPair(nand2, arcOf(nand2, "A", timing::Edge::Fall), kinds, {}, 1.2).held[0].name, "XN1");

    // a21oi_1's B1 with A1 high and A2 low: XN1 joins the side net1 to Y, and XP1 holds the
    // precharged net2 at VDD
    CellAnalysis a21oi = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_a21oi_1"));
    SwitchingPair side = switchingPair(a21oi, arcOf(a21oi, "B1", timing::Edge::Fall, {{"A1", true}, {"A2", false}}),
                                       kinds, {}, 1.2);
    std::vector<Seen> seen = ends(side);
    ASSERT_EQ(seen.size(), 2u);
    EXPECT_EQ(seen[0].first, Node::Output);
    EXPECT_EQ(seen[0].second, Node::Side);
    EXPECT_DOUBLE_EQ(side.held[0].body, side.side->body);
    EXPECT_EQ(seen[1].first, Node::PullUp);
    EXPECT_EQ(seen[1].second, Node::Supply);
    EXPECT_EQ(side.held[1].name, "XP1");
}
