#include "core/error.h"
#include "parasitics/moments.h"
#include "parasitics/rc_network.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

using namespace ec;
using namespace ec::parasitics;

namespace {

Net handNet(const std::vector<Resistor>& resistors, const std::vector<Capacitor>& capacitors,
            const std::vector<std::string>& sinks = {"u2:A"})
{
    Net net;
    net.name = "nokit_wire";
    net.path = "hand.spef";
    net.line = 1;
    net.driver = "u1:Y";
    net.sinks = sinks;
    net.resistors = resistors;
    net.capacitors = capacitors;
    return net;
}

Capacitor grounded(const std::string& node, double farads)
{
    return {node, "", false, farads, 0};
}

void expectRelative(double actual, double expected, double tolerance, const std::string& what)
{
    EXPECT_NEAR(actual, expected, std::abs(expected) * tolerance) << what;
}

void expectSameMoments(const NetMoments& a, const NetMoments& b, double tolerance)
{
    expectRelative(a.admittance.y1, b.admittance.y1, tolerance, "y1");
    expectRelative(a.admittance.y2, b.admittance.y2, tolerance, "y2");
    expectRelative(a.admittance.y3, b.admittance.y3, tolerance, "y3");
    ASSERT_EQ(a.sinks.size(), b.sinks.size());
    for (size_t i = 0; i < a.sinks.size(); ++i) {
        EXPECT_EQ(a.sinks[i].pin, b.sinks[i].pin);
        expectRelative(a.sinks[i].m1, b.sinks[i].m1, tolerance, a.sinks[i].pin + " m1");
        expectRelative(a.sinks[i].m2, b.sinks[i].m2, tolerance, a.sinks[i].pin + " m2");
    }
}

std::string piError(const Admittance& admittance)
{
    try {
        piModel(admittance, "hand.spef:1: net nokit_wire");
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

// Driver, R1 to node 1 with C1, R2 to the sink with C2. Through R2 the sink's C2 gives
// (C2, -R2 C2^2, R2^2 C2^3); add C1 and pass R1 with y' = (y1, y2 - R1 y1^2, y3 - 2 R1 y1 y2 + R1^2 y1^3):
//   y1 = C1 + C2
//   y2 = -(R1 (C1+C2)^2 + R2 C2^2)
//   y3 = R1^2 (C1+C2)^3 + 2 R1 R2 C2^2 (C1+C2) + R2^2 C2^3
// At the sink, v1 = -(R1 (C1+C2) + R2 C2) and
//   m2 = R1^2 (C1+C2)^2 + R1 R2 C2 (C1 + 2 C2) + R2^2 C2^2.
TEST(ParasiticsMoments, TwoSegmentLadderByHand)
{
    const double r1 = 1.5e3, c1 = 7e-15, r2 = 4e3, c2 = 12e-15;
    Net net = handNet({{"u1:Y", "nokit_wire:1", r1, 0}, {"nokit_wire:1", "u2:A", r2, 0}},
                      {grounded("nokit_wire:1", c1), grounded("u2:A", c2)});
    RcNetwork network = buildNetwork(net);
    NetMoments moments = computeMoments(network);
    EXPECT_TRUE(moments.tree);

    const double total = c1 + c2;
    expectRelative(moments.admittance.y1, total, 1e-14, "y1");
    expectRelative(moments.admittance.y2, -(r1 * total * total + r2 * c2 * c2), 1e-14, "y2");
    expectRelative(moments.admittance.y3,
                   r1 * r1 * total * total * total + 2 * r1 * r2 * c2 * c2 * total + r2 * r2 * c2 * c2 * c2, 1e-14,
                   "y3");
    ASSERT_EQ(moments.sinks.size(), 1u);
    expectRelative(moments.sinks[0].m1, -(r1 * total + r2 * c2), 1e-14, "m1");
    expectRelative(moments.sinks[0].m2, r1 * r1 * total * total + r1 * r2 * c2 * (c1 + 2 * c2) + r2 * r2 * c2 * c2,
                   1e-14, "m2");

    NetMoments matrix = computeMoments(network, Solve::Matrix);
    EXPECT_FALSE(matrix.tree);
    expectSameMoments(matrix, moments, 1e-12);
}

TEST(ParasiticsMoments, SingleRcGivesBackRAndC)
{
    for (double r : {1e-3, 2.5e3, 7e5})
        for (double c : {3e-18, 40e-15, 2e-12}) {
            Net net = handNet({{"u1:Y", "u2:A", r, 0}}, {grounded("u2:A", c)});
            NetMoments moments = computeMoments(buildNetwork(net));
            EXPECT_DOUBLE_EQ(moments.admittance.y1, c);
            EXPECT_DOUBLE_EQ(moments.admittance.y2, -r * c * c);
            EXPECT_DOUBLE_EQ(moments.admittance.y3, r * r * c * c * c);

            timing::PiLoad pi = piModel(moments.admittance, "single");
            EXPECT_DOUBLE_EQ(pi.r, r) << r << " " << c;
            EXPECT_DOUBLE_EQ(pi.c2, c) << r << " " << c;
            EXPECT_LE(std::abs(pi.c1), c * kRoundoffC1) << r << " " << c;
        }
}

TEST(ParasiticsMoments, ResistorBelowOneMilliohmMerges)
{
    const double c1 = 9e-15, r2 = 800.0, c2 = 25e-15;
    for (bool reversed : {false, true}) {
        double shortOhms = std::nextafter(spice::kMergeOhms, 0.0);
        Resistor shortResistor = reversed ? Resistor{"nokit_wire:1", "u1:Y", shortOhms, 0}
                                          : Resistor{"u1:Y", "nokit_wire:1", shortOhms, 0};
        Net net = handNet({shortResistor, {"nokit_wire:1", "u2:A", r2, 0}},
                          {grounded("nokit_wire:1", c1), grounded("u2:A", c2)});
        RcNetwork network = buildNetwork(net);
        EXPECT_EQ(network.nodes.size(), 2u) << reversed;
        EXPECT_EQ(network.nodes[0], "u1:Y");
        EXPECT_EQ(network.nodeOf.at("nokit_wire:1"), 0);
        NetMoments moments = computeMoments(network);
        EXPECT_DOUBLE_EQ(moments.admittance.y1, c1 + c2);
        EXPECT_DOUBLE_EQ(moments.admittance.y2, -r2 * c2 * c2);
        EXPECT_DOUBLE_EQ(moments.sinks[0].m1, -r2 * c2);
    }

    Net kept = handNet({{"u1:Y", "nokit_wire:1", spice::kMergeOhms, 0}, {"nokit_wire:1", "u2:A", r2, 0}},
                       {grounded("nokit_wire:1", c1), grounded("u2:A", c2)});
    RcNetwork network = buildNetwork(kept);
    EXPECT_EQ(network.nodes.size(), 3u);
    double total = c1 + c2;
    expectRelative(computeMoments(network).admittance.y2, -(spice::kMergeOhms * total * total + r2 * c2 * c2),
                   1e-14, "y2");
}

TEST(ParasiticsMoments, NetWithOnlyCapacitanceIsLumped)
{
    Net net = handNet({}, {grounded("u1:Y", 4e-15), grounded("u2:A", 6e-15)});
    RcNetwork network = buildNetwork(net);
    EXPECT_EQ(network.nodes.size(), 1u);
    NetMoments moments = computeMoments(network);
    EXPECT_DOUBLE_EQ(moments.admittance.y1, 10e-15);
    EXPECT_EQ(moments.admittance.y2, 0.0);
    EXPECT_EQ(moments.admittance.y3, 0.0);
    EXPECT_EQ(moments.sinks[0].m1, 0.0);
    EXPECT_EQ(moments.sinks[0].m2, 0.0);

    timing::PiLoad pi = piModel(moments.admittance, "lumped");
    EXPECT_DOUBLE_EQ(pi.c1, 10e-15);
    EXPECT_EQ(pi.r, 0.0);
    EXPECT_EQ(pi.c2, 0.0);
}

// Two resistors of 3 kOhm and 6 kOhm side by side act as one of 2 kOhm, so with 20 fF at the sink
// y2 = -2e3 (20f)^2 and y3 = (2e3)^2 (20f)^3.
TEST(ParasiticsMoments, ParallelResistorsAgreeWithTheirParallelValue)
{
    const double c = 20e-15;
    const double parallel = 3e3 * 6e3 / (3e3 + 6e3);
    for (bool reversed : {false, true}) {
        Resistor a{"u1:Y", "u2:A", reversed ? 6e3 : 3e3, 0};
        Resistor b{"u2:A", "u1:Y", reversed ? 3e3 : 6e3, 0};
        NetMoments moments = computeMoments(buildNetwork(handNet({a, b}, {grounded("u2:A", c)})));
        EXPECT_FALSE(moments.tree);
        expectRelative(moments.admittance.y1, c, 1e-14, "y1");
        expectRelative(moments.admittance.y2, -parallel * c * c, 1e-12, "y2");
        expectRelative(moments.admittance.y3, parallel * parallel * c * c * c, 1e-12, "y3");
        expectRelative(moments.sinks[0].m1, -parallel * c, 1e-12, "m1");
        expectRelative(moments.sinks[0].m2, parallel * parallel * c * c, 1e-12, "m2");

        timing::PiLoad pi = piModel(moments.admittance, "loop");
        expectRelative(pi.r, parallel, 1e-11, "R");
        expectRelative(pi.c2, c, 1e-11, "C2");
    }
}

TEST(ParasiticsMoments, TreePassAndSparseSolveAgreeOnBranchedNet)
{
    Net net = handNet({{"u1:Y", "nokit_wire:1", 1e3, 0},
                       {"nokit_wire:1", "nokit_wire:2", 2e3, 0},
                       {"nokit_wire:2", "u2:A", 350.0, 0},
                       {"nokit_wire:1", "nokit_wire:3", 500.0, 0},
                       {"nokit_wire:3", "u3:A", 4.5e3, 0}},
                      {grounded("u1:Y", 2e-15), grounded("nokit_wire:1", 11e-15), grounded("nokit_wire:2", 3e-15),
                       grounded("u2:A", 1.5e-15), grounded("nokit_wire:3", 30e-15), grounded("u3:A", 0.7e-15)},
                      {"u2:A", "u3:A"});
    RcNetwork network = buildNetwork(net);
    NetMoments tree = computeMoments(network);
    NetMoments matrix = computeMoments(network, Solve::Matrix);
    EXPECT_TRUE(tree.tree);
    EXPECT_FALSE(matrix.tree);
    expectSameMoments(tree, matrix, 1e-12);
    EXPECT_EQ(tree.sinks[1].pin, "u3:A");
}

// R to the far node with Cg to ground and Cf back to the driver. The far node sits at
// (1 + s R Cf) / (1 + s R (Cg + Cf)) = 1 - s R Cg + s^2 R^2 Cg (Cg + Cf), and the current flows
// to ground through Cg alone, so y1 = Cg, y2 = -R Cg^2, y3 = R^2 Cg^2 (Cg + Cf).
TEST(ParasiticsMoments, CapacitorBetweenTwoNodesOfTheNet)
{
    const double r = 1.2e3, cg = 15e-15, cf = 4e-15;
    Net net = handNet({{"u1:Y", "u2:A", r, 0}}, {grounded("u2:A", cg), {"u2:A", "u1:Y", false, cf, 0}});
    NetMoments moments = computeMoments(buildNetwork(net));
    EXPECT_FALSE(moments.tree);
    expectRelative(moments.admittance.y1, cg, 1e-14, "y1");
    expectRelative(moments.admittance.y2, -r * cg * cg, 1e-12, "y2");
    expectRelative(moments.admittance.y3, r * r * cg * cg * (cg + cf), 1e-12, "y3");
    expectRelative(moments.sinks[0].m1, -r * cg, 1e-12, "m1");
    expectRelative(moments.sinks[0].m2, r * r * cg * (cg + cf), 1e-12, "m2");
}

TEST(ParasiticsMoments, NodeWithoutPathToTheDriverFails)
{
    Net net = handNet({{"u1:Y", "nokit_wire:1", 100.0, 0}},
                      {grounded("nokit_wire:1", 1e-15), grounded("u2:A", 1e-15)});
    try {
        buildNetwork(net);
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("hand.spef:1: net nokit_wire: node u2:A has no path"), std::string::npos) << message;
    }
}

TEST(ParasiticsMoments, UnrealizablePiNamesTheNet)
{
    // C2 = (2e-24)^2 / 1e-34 = 40 fF is more than y1 = 1 fF, so C1 < 0
    EXPECT_NE(piError({1e-15, -2e-24, 1e-34}).find("net nokit_wire: pi model not realizable, C1 = -3.9"),
              std::string::npos)
        << piError({1e-15, -2e-24, 1e-34});
    // y2 > 0 gives R < 0
    EXPECT_NE(piError({1e-14, 1e-25, 1e-36}).find("net nokit_wire: pi model not realizable"), std::string::npos);
    // y3 < 0 gives C2 < 0
    EXPECT_NE(piError({1e-14, -1e-25, -1e-36}).find("net nokit_wire: pi model not realizable"), std::string::npos);
    EXPECT_NE(piError({1e-14, -1e-25, 0.0}).find("net nokit_wire: pi model not realizable"), std::string::npos);
    EXPECT_NE(piError({1e-14, 0.0, 1e-36}).find("net nokit_wire: pi model not realizable"), std::string::npos);
    EXPECT_NE(piError({NAN, -1e-25, 1e-36}).find("net nokit_wire: no pi model"), std::string::npos);
    EXPECT_NE(piError({-1e-15, 0.0, 0.0}).find("net nokit_wire: no pi model"), std::string::npos);
}

TEST(ParasiticsMoments, RoundoffFloorOfC1)
{
    const double y1 = 10e-15, y3 = 1e-34;
    auto withC2 = [&](double c2) { return Admittance{y1, -std::sqrt(c2 * y3), y3}; };

    timing::PiLoad inside = piModel(withC2(y1 * (1 + 0.9 * kRoundoffC1)), "floor");
    EXPECT_EQ(inside.c1, 0.0);
    EXPECT_NE(piError(withC2(y1 * (1 + 1.1 * kRoundoffC1))).find("not realizable"), std::string::npos);
}
