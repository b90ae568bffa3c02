#include "cell/netlist.h"
#include "cell/reduce.h"
#include "core/error.h"
#include "device/kind.h"

#include <gtest/gtest.h>

#include <set>

using namespace ec;
using namespace ec::cell;

namespace {

std::vector<std::string> kindsOf(const std::string& path, const std::string& name)
{
    return switchedKinds(analyzeCell(readSubcircuit(path, name)));
}

std::string kitNetlist()
{
    return kitStdcellPath("spice/sg13g2_stdcell.spice");
}

}  // namespace

TEST(DeviceKindName, ParsesAndPrints)
{
    device::KindName single = device::parseKindName("pmos");
    EXPECT_EQ(single.type, device::Type::Pmos);
    EXPECT_FALSE(single.stack());
    EXPECT_EQ(single.text(), "pmos");
    device::KindName stack = device::parseKindName("nmos3_2");
    EXPECT_EQ(stack.type, device::Type::Nmos);
    EXPECT_EQ(stack.height, 3);
    EXPECT_EQ(stack.position, 2);
    EXPECT_EQ(stack.text(), "nmos3_2");
    for (const char* bad : {"nokit", "nmos2", "nmos2_3", "nmos1_1", "nmos2_0", "nmos2_x", "pmos_1", "nmos2_1b", ""})
        EXPECT_THROW(device::parseKindName(bad), Error) << bad;
}

// The kinds to extract follow from the series paths of the six cells: the single devices, the
// two-high NMOS and PMOS stacks switching at either device and the three-high PMOS stack switching
// at any, nine in all.
TEST(SwitchedKinds, SixCellsUseNineKinds)
{
    std::map<std::string, std::vector<std::string>> expected = {
        {"sg13g2_inv_1", {"nmos", "pmos"}},
        {"sg13g2_nand2_2", {"nmos2_1", "nmos2_2", "pmos"}},
        {"sg13g2_nor3_1", {"nmos", "pmos3_1", "pmos3_2", "pmos3_3"}},
        {"sg13g2_a21oi_1", {"nmos", "nmos2_1", "nmos2_2", "pmos2_1", "pmos2_2"}},
        {"sg13g2_mux2_1", {"nmos", "nmos2_1", "nmos2_2", "pmos", "pmos2_1", "pmos2_2"}},
        {"sg13g2_buf_8", {"nmos", "pmos"}},
    };
    std::set<std::string> all;
    for (const std::string& cell : coveredCells()) {
        std::vector<std::string> kinds = kindsOf(kitNetlist(), cell);
        EXPECT_EQ(kinds, expected.at(cell)) << cell;
        all.insert(kinds.begin(), kinds.end());
    }
    EXPECT_EQ(all, (std::set<std::string>{"nmos", "nmos2_1", "nmos2_2", "pmos", "pmos2_1", "pmos2_2", "pmos3_1",
                                          "pmos3_2", "pmos3_3"}));
}

TEST(SwitchedKinds, FourHighStackIsAKindOfItsOwn)
{
    EXPECT_EQ(kindsOf("tests/cases/netlist/nand4.spice", "nand4"),
              (std::vector<std::string>{"nmos4_1", "nmos4_2", "nmos4_3", "nmos4_4", "pmos"}));
}

TEST(SwitchedKinds, BridgeIsAnError)
{
    EXPECT_THROW(kindsOf("tests/cases/netlist/bridge.spice", "bridge"), Error);
}

// a21oi_1 with A1 high and A2 low: the pull-up path is A2's device at the rail and B1's above it,
// and A1's pull-down device conducts into an inner node whose way to ground is off.
TEST(ConductingPath, LevelsFromTheRailAndDanglingDevicesLeftOut)
{
    CellAnalysis a21oi = analyzeCell(readSubcircuit(kitNetlist(), "sg13g2_a21oi_1"));
    const Stage& stage = a21oi.stageOf("Y");
    std::map<std::string, bool> values = {{"A1", true}, {"A2", false}, {"B1", false}};
    ConductingPath up = findConductingPath(a21oi, stage, "VDD", values, "pull-up");
    ASSERT_EQ(up.levels.size(), 2u);
    ASSERT_EQ(up.levels[0].size(), 1u);
    EXPECT_EQ(a21oi.netlist.devices[up.levels[0][0]].name, "XP1");
    EXPECT_EQ(a21oi.netlist.devices[up.levels[1][0]].name, "XP2");
    EXPECT_EQ(pathKind(a21oi, up, "B1", "pull-up").text(), "pmos2_2");

    values["B1"] = true;
    ConductingPath down = findConductingPath(a21oi, stage, "VSS", values, "pull-down");
    ASSERT_EQ(down.levels.size(), 1u);
    ASSERT_EQ(down.levels[0].size(), 1u);
    EXPECT_EQ(a21oi.netlist.devices[down.levels[0][0]].name, "XN0");
    EXPECT_THROW(findConductingPath(a21oi, stage, "VDD", values, "pull-up"), Error);

    // both parallel devices at the rail level when A1 and A2 are low
    values = {{"A1", false}, {"A2", false}, {"B1", false}};
    EXPECT_EQ(findConductingPath(a21oi, stage, "VDD", values, "pull-up").levels[0].size(), 2u);
}
