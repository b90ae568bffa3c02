#include "core/error.h"
#include "spice/network.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace ec;
using namespace ec::spice;

using Lines = std::vector<std::string>;

TEST(SpiceNetwork, KeepsResistorsAtTheLimit)
{
    Lines lines = networkLines({{"R1", "y", "far", kMergeOhms}, {"C2", "far", "0", 1e-13}}, {"y"});
    EXPECT_EQ(lines, (Lines{"R1 y far 0.001", "C2 far 0 1e-13"}));
}

TEST(SpiceNetwork, MergesShortIntoKeptNode)
{
    double justBelow = std::nextafter(kMergeOhms, 0.0);
    for (bool reversed : {false, true}) {
        NetworkElement resistor = reversed ? NetworkElement{"R1", "far", "y", justBelow}
                                           : NetworkElement{"R1", "y", "far", justBelow};
        MergedNetwork merged = mergeShorts({{"C1", "y", "0", 5e-15}, resistor, {"C2", "far", "0", 1e-13}}, {"y"});
        EXPECT_EQ(merged.lines, (Lines{"C1 y 0 5e-15", "C2 y 0 1e-13"})) << reversed;
        EXPECT_EQ(merged.node.at("far"), "y");
    }
}

TEST(SpiceNetwork, ChainAndGround)
{
    MergedNetwork merged = mergeShorts({{"R1", "a", "b", 0}, {"R2", "b", "c", 0}, {"R3", "c", "d", 50},
                                        {"C1", "b", "0", 1e-15}, {"R4", "d", "e", 0}, {"R5", "e", "0", 0}},
                                       {"c"});
    EXPECT_EQ(merged.node.at("a"), "c");
    EXPECT_EQ(merged.node.at("e"), "0");
    EXPECT_EQ(merged.lines, (Lines{"R3 c 0 50", "C1 c 0 1e-15"}));
}

TEST(SpiceNetwork, TwoKeptNodesTiedBySource)
{
    MergedNetwork merged = mergeShorts({{"R1", "y", "n", 0}, {"R2", "n", "far", 0}, {"R3", "y", "far", 0},
                                        {"C2", "far", "0", 1e-13}},
                                       {"y", "far"});
    EXPECT_EQ(merged.lines, (Lines{"VR2 y far 0", "C2 far 0 1e-13"}));
}

TEST(SpiceNetwork, BadElementsFail)
{
    EXPECT_THROW(networkLines({{"L1", "a", "b", 1e-9}}, {}), Error);
    EXPECT_THROW(networkLines({{"R1", "a", "b", -1}}, {}), Error);
    EXPECT_THROW(networkLines({{"C1", "a", "b", NAN}}, {}), Error);
    EXPECT_THROW(networkLines({{"C1", "a", "", 1e-15}}, {}), Error);
}
