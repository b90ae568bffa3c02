#include "cell/stage.h"
#include "core/error.h"
#include "timing/reference.h"
#include "timing/stage_equations.h"
#include "timing/waveform.h"
#include "waveform_fixture.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

using namespace ec;
using namespace ec::timing;
using namespace ec::test;

namespace {

// The same bounds as the stage without an inner node: 0.5% or 0.1 ps on delays and slews, 1% or
// 0.01 fC on the short-circuit charge.
void expectAgreement(Edge output, const Pwl& input, const PiLoad& load, const Factors& factors = {},
                     const cell::SwitchingPair& pair = test::stackPair())
{
    StageResponse closed = solveStage(pair, output, input, load, factors);
    double duration = closed.driving.t.back() - input.t.front();
    StageResponse numeric = integrateStage(pair, output, input, load, factors, 0.01 * ps, duration);
    Thresholds th;
    ArcTiming a = measureArc(input, inputEdgeFor(output), closed, output, vdd, th);
    ArcTiming b = measureArc(input, inputEdgeFor(output), numeric, output, vdd, th);
    auto close = [](double value, double reference, const char* what) {
        EXPECT_NEAR(value, reference, std::max(0.005 * std::abs(reference), 0.1 * ps)) << what;
    };
    close(a.delayDriving, b.delayDriving, "driving delay");
    close(a.slewDriving, b.slewDriving, "driving slew");
    close(a.delayFar, b.delayFar, "far delay");
    close(a.slewFar, b.slewFar, "far slew");
    EXPECT_NEAR(closed.shortCircuitCharge, numeric.shortCircuitCharge,
                std::max(0.01 * std::abs(numeric.shortCircuitCharge), 0.01 * fF));
}

}  // namespace

class InnerNodeAgainstReference : public ::testing::TestWithParam<Edge> {};

TEST_P(InnerNodeAgainstReference, FastInput)
{
    Edge output = GetParam();
    expectAgreement(output, rampInput(10 * ps, inputEdgeFor(output), vdd, Thresholds{}), {5 * fF, 0.0, 0.0});
}

TEST_P(InnerNodeAgainstReference, SlowInput)
{
    Edge output = GetParam();
    expectAgreement(output, rampInput(2.6e-9, inputEdgeFor(output), vdd, Thresholds{}), {0.5 * fF, 0.0, 0.0});
}

TEST_P(InnerNodeAgainstReference, ShieldedPiAndFactors)
{
    Edge output = GetParam();
    Pwl fast = rampInput(40 * ps, inputEdgeFor(output), vdd, Thresholds{});
    expectAgreement(output, fast, {1 * fF, 7e3, 30 * fF});
    expectAgreement(output, fast, {5 * fF, 1e3, 50 * fF}, {1.2, 1.5, 0.7, 0.03});
}

// A lower part that is not the upper one's law: on a rise it opens, on a fall it closes
TEST_P(InnerNodeAgainstReference, UnequalParts)
{
    Edge output = GetParam();
    auto pair = test::threeHighPair();
    expectAgreement(output, rampInput(10 * ps, inputEdgeFor(output), vdd, Thresholds{}), {5 * fF, 0.0, 0.0}, {}, pair);
    expectAgreement(output, rampInput(2.6e-9, inputEdgeFor(output), vdd, Thresholds{}), {0.5 * fF, 0.0, 0.0}, {},
                    pair);
    expectAgreement(output, rampInput(40 * ps, inputEdgeFor(output), vdd, Thresholds{}), {5 * fF, 1e3, 50 * fF},
                    {1.2, 1.5, 0.7, 0.03}, pair);
}

INSTANTIATE_TEST_SUITE_P(BothEdges, InnerNodeAgainstReference, ::testing::Values(Edge::Fall, Edge::Rise),
                         [](const auto& info) {
                             return std::string(info.param == Edge::Fall ? "Fall" : "Rise");
                         });

// Before a fall the inner node of the opening path sits where the upper device's leakage meets the
// switching device's, well above half the supply; before a rise the closing path holds it at its rail.
TEST(InnerNode, StartLevels)
{
    auto pair = test::stackPair();
    const cell::InnerNode& inner = *pair.pullDownInner;
    device::SizedLaw law = inner.lowerKind.law.at(inner.geometry);
    Pwl rise = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    detail::StageEquations fall = detail::makeEquations(pair, Edge::Fall, rise, {2 * fF, 0.0, 0.0}, {});
    double level = cell::innerLevel(law, law, inner.body, vdd, 0.0, vdd);
    EXPECT_DOUBLE_EQ(fall.initialInner().opening, level);
    EXPECT_GT(level, 0.5 * vdd);
    EXPECT_LT(level, vdd);

    Pwl falling = rampInput(20 * ps, Edge::Fall, vdd, Thresholds{});
    detail::StageEquations riseEquations = detail::makeEquations(pair, Edge::Rise, falling, {2 * fF, 0.0, 0.0}, {});
    EXPECT_EQ(riseEquations.initialInner().closing, 0.0);
    EXPECT_FALSE(riseEquations.openingInner.has_value());

    // Both devices fully on with a few millivolts across share them nearly equally
    double shared = cell::innerLevel(law, law, 0.0, vdd, vdd, 0.01);
    EXPECT_NEAR(shared, 0.005, 0.001);
    EXPECT_EQ(cell::innerLevel(law, law, 0.0, vdd, vdd, 0.0), 0.0);
    EXPECT_EQ(cell::innerLevel(law, law, 0.0, vdd, vdd, -0.1), 0.0);
}

// The lower part takes its own law, shifted by dvth where it opens, and the upper part the other
TEST(InnerNode, PartsTakeTheirOwnLaws)
{
    auto pair = test::threeHighPair();
    const cell::InnerNode& inner = *pair.pullUpInner;
    device::SizedLaw lower = inner.lowerKind.law.at(inner.geometry), upper = inner.upperKind.law.at(inner.geometry);
    Factors factors{1.0, 1.0, 1.0, 0.02};
    detail::StageEquations rise = detail::makeEquations(pair, Edge::Rise, rampInput(20 * ps, Edge::Fall, vdd, Thresholds{}),
                                                        {2 * fF, 0.0, 0.0}, factors);
    ASSERT_TRUE(rise.openingInner.has_value());
    EXPECT_DOUBLE_EQ(rise.openingInner->upper.current(0.9, 0.4), upper.current(0.9, 0.4));
    EXPECT_DOUBLE_EQ(rise.openingInner->lowerBare.current(0.9, 0.4), lower.current(0.9, 0.4));
    EXPECT_LT(rise.openingInner->lower.current(0.9, 0.4), lower.current(0.9, 0.4));
    EXPECT_NE(lower.current(0.9, 0.4), upper.current(0.9, 0.4));

    detail::StageEquations fall = detail::makeEquations(pair, Edge::Fall, rampInput(20 * ps, Edge::Rise, vdd, Thresholds{}),
                                                        {2 * fF, 0.0, 0.0}, factors);
    ASSERT_TRUE(fall.closingInner.has_value());
    EXPECT_DOUBLE_EQ(fall.closingInner->upper.current(0.9, 0.4), upper.current(0.9, 0.4));
    EXPECT_DOUBLE_EQ(fall.closingInner->lower.current(0.9, 0.4), lower.current(0.9, 0.4));
}

TEST(InnerNode, BadInnerNodesFail)
{
    auto pair = test::stackPair();
    Pwl rise = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    PiLoad load{2 * fF, 0.0, 0.0};
    auto empty = pair;
    empty.pullDownInner->capacitance = 0.0;
    EXPECT_THROW(solveStage(empty, Edge::Fall, rise, load, {}), Error);
    auto garbled = pair;
    garbled.pullDownInner->body = std::nan("");
    EXPECT_THROW(solveStage(garbled, Edge::Fall, rise, load, {}), Error);
    garbled = pair;
    garbled.pullDownInner->millerCapacitance = -1 * fF;
    EXPECT_THROW(solveStage(garbled, Edge::Rise, rampInput(20 * ps, Edge::Fall, vdd, Thresholds{}), load, {}),
                 Error);
}

// The body coefficient search ends on its bounds when the stack kind is far stronger or far weaker
// than two single devices in series can be, and lies inside for a stack that two of them match.
TEST(InnerNode, BodyCoefficientBounds)
{
    auto pair = test::inverterPair();
    device::Geometry geometry{1.44e-6, 0.13e-6, 2};
    device::CurrentLaw strong = pair.pullDownKind.law, weak = pair.pullDownKind.law;
    strong.b *= 10.0;
    weak.b *= 0.01;
    device::SizedLaw single = pair.pullDownKind.law.at(geometry);
    EXPECT_EQ(cell::bodyCoefficient(single, single, strong.at(geometry), vdd), 0.0);
    EXPECT_EQ(cell::bodyCoefficient(single, single, weak.at(geometry), vdd), 1.0);

    // Two of these devices in series carry 0.68 of one without body effect and 0.58 with a
    // coefficient of 1, so stacks at 0.66 and 0.62 lie inside, the weaker one with more body
    device::CurrentLaw near = pair.pullDownKind.law, nearer = pair.pullDownKind.law;
    near.b *= 0.66;
    nearer.b *= 0.62;
    double body = cell::bodyCoefficient(single, single, near.at(geometry), vdd);
    EXPECT_GT(body, 0.0);
    EXPECT_LT(body, 1.0);
    EXPECT_GT(cell::bodyCoefficient(single, single, nearer.at(geometry), vdd), body);
}

// The same search with a lower part that is a stack of its own: the fit lies inside for a whole
// path that the parts can match, and ends on its bounds for one far stronger or far weaker.
TEST(InnerNode, BodyCoefficientAgainstAThreeHighLaw)
{
    auto pair = test::threeHighPair();
    const cell::InnerNode& inner = *pair.pullUpInner;
    device::SizedLaw lower = inner.lowerKind.law.at(inner.geometry), upper = inner.upperKind.law.at(inner.geometry);

    // Over the fit's grid the parts in series carry 0.45 of the single device (geometric mean) at
    // no body effect and 0.37 at a coefficient of 1, so whole paths at 0.42 and 0.40 lie inside,
    // the weaker with more body
    device::CurrentLaw single = inner.upperKind.law;
    auto scaled = [&](double share) {
        device::CurrentLaw law = single;
        law.b *= share;
        return law.at(inner.geometry);
    };
    double body = cell::bodyCoefficient(lower, upper, scaled(0.42), vdd);
    EXPECT_GT(body, 0.0);
    EXPECT_LT(body, 1.0);
    double weaker = cell::bodyCoefficient(lower, upper, scaled(0.40), vdd);
    EXPECT_GT(weaker, body);
    EXPECT_LT(weaker, 1.0);
    EXPECT_EQ(cell::bodyCoefficient(lower, upper, scaled(2.0), vdd), 0.0);
    EXPECT_EQ(cell::bodyCoefficient(lower, upper, scaled(0.01), vdd), 1.0);

    // A whole path that carries nothing is an error rather than a coefficient
    device::CurrentLaw dead = single;
    dead.b = 0.0;
    EXPECT_THROW(cell::bodyCoefficient(lower, upper, dead.at(inner.geometry), vdd), Error);
}

// Deep in its linear region, where the factors are gone, an inner node path carries the stack
// kind's current: a shielded driving point crawls where that current meets the resistor's.
TEST(InnerNode, LinearRegionCarriesTheStackCurrent)
{
    auto pair = test::stackPair();
    Pwl input = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    PiLoad shielded{1 * fF, 1e6, 1e-12};
    StageResponse response = solveStage(pair, Edge::Fall, input, shielded, {0.9, 1.0, 1.0, 0.02});
    device::SizedLaw stack = pair.pullDownKind.law.at(pair.pullDown);
    double late = 300 * ps;
    double v1 = response.driving.at(late), v2 = response.far.at(late);
    EXPECT_LT(v1, 0.1 * vdd);
    double resistor = (v1 - v2) / shielded.r;
    EXPECT_NEAR(stack.current(vdd, v1), -resistor, 2e-3 * std::abs(resistor));

    // Two devices in series alone carry several percent less there
    const cell::InnerNode& inner = *pair.pullDownInner;
    device::SizedLaw single = inner.lowerKind.law.at(inner.geometry);
    double level = cell::innerLevel(single, single, inner.body, vdd, vdd, v1);
    EXPECT_LT(single.current(vdd, level), 0.95 * stack.current(vdd, v1));
}

// kdrive and dvth act fully while the opening device is saturated and not at all below half of its
// Vdsat, so a shielded driving point that crawls at a low drain voltage reaches the same level with
// and without them, while the delay before it moves with them.
TEST(FactorShare, LinearRegionRunsOnTheBareLaw)
{
    auto pair = test::inverterPair();
    Pwl input = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    PiLoad shielded{1 * fF, 1e6, 1e-12};
    Factors factors{0.9, 1.0, 1.0, 0.03};
    StageResponse bare = solveStage(pair, Edge::Fall, input, shielded, {});
    StageResponse calibrated = solveStage(pair, Edge::Fall, input, shielded, factors);
    double late = 300 * ps;
    EXPECT_LT(bare.driving.at(late), 0.1 * vdd);
    EXPECT_NEAR(calibrated.driving.at(late), bare.driving.at(late), 1e-4 * vdd);
    double early = bare.driving.crossing(0.8 * vdd, Edge::Fall);
    EXPECT_GT(calibrated.driving.crossing(0.8 * vdd, Edge::Fall), early * 1.01);
}

TEST(FactorShare, StepBetweenHalfAndFullVdsat)
{
    auto pair = test::inverterPair();
    Pwl input = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    detail::StageEquations eq = detail::makeEquations(pair, Edge::Fall, input, {2 * fF, 0.0, 0.0}, {0.9, 1.0, 1.0, 0.02});
    double vin = 0.9;
    double saturation = eq.opening.saturationVoltage(vin);
    double slopeInput = 0.0, slopeNode = 0.0;
    EXPECT_EQ(eq.factorShare(vin, 1.001 * saturation, slopeInput, slopeNode), 1.0);
    EXPECT_EQ(eq.factorShare(vin, 0.499 * saturation, slopeInput, slopeNode), 0.0);
    EXPECT_NEAR(eq.factorShare(vin, 0.75 * saturation, slopeInput, slopeNode), 0.5, 1e-12);

    // Its slopes match differences
    double v1 = 0.8 * saturation, h = 1e-6;
    double share = eq.factorShare(vin, v1, slopeInput, slopeNode);
    double up = eq.factorShare(vin, v1 + h), across = eq.factorShare(vin + h, v1);
    EXPECT_NEAR(slopeNode, (up - share) / h, 1e-3 * std::abs(slopeNode));
    EXPECT_NEAR(slopeInput, (across - share) / h, 2e-2 * std::abs(slopeInput));

    detail::StageEquations bare = detail::makeEquations(pair, Edge::Fall, input, {2 * fF, 0.0, 0.0}, {});
    EXPECT_EQ(bare.factorShare(vin, 0.1 * saturation), 1.0);
}

class SideNodeAgainstReference : public ::testing::TestWithParam<Edge> {};

TEST_P(SideNodeAgainstReference, FastSlowAndShielded)
{
    Edge output = GetParam();
    auto pair = test::sidePair();
    Edge input = inputEdgeFor(output);
    expectAgreement(output, rampInput(10 * ps, input, vdd, Thresholds{}), {5 * fF, 0.0, 0.0}, {}, pair);
    expectAgreement(output, rampInput(2.6e-9, input, vdd, Thresholds{}), {0.5 * fF, 0.0, 0.0}, {}, pair);
    expectAgreement(output, rampInput(40 * ps, input, vdd, Thresholds{}), {1 * fF, 7e3, 30 * fF}, {}, pair);
    expectAgreement(output, rampInput(40 * ps, input, vdd, Thresholds{}), {5 * fF, 1e3, 50 * fF},
                    {1.2, 1.5, 0.7, 0.03}, pair);
}

INSTANTIATE_TEST_SUITE_P(BothEdges, SideNodeAgainstReference, ::testing::Values(Edge::Fall, Edge::Rise),
                         [](const auto& info) {
                             return std::string(info.param == Edge::Fall ? "Fall" : "Rise");
                         });

// A path that switches at its top device, with the net under it precharged: on a fall it opens, on
// a rise it closes
class PrechargedNodeAgainstReference : public ::testing::TestWithParam<Edge> {};

TEST_P(PrechargedNodeAgainstReference, FastInput)
{
    Edge output = GetParam();
    expectAgreement(output, rampInput(10 * ps, inputEdgeFor(output), vdd, Thresholds{}), {5 * fF, 0.0, 0.0}, {},
                    test::prechargedPair());
}

TEST_P(PrechargedNodeAgainstReference, SlowInput)
{
    Edge output = GetParam();
    expectAgreement(output, rampInput(2.6e-9, inputEdgeFor(output), vdd, Thresholds{}), {0.5 * fF, 0.0, 0.0}, {},
                    test::prechargedPair());
}

TEST_P(PrechargedNodeAgainstReference, ShieldedPiAndFactors)
{
    Edge output = GetParam();
    auto pair = test::prechargedPair();
    Pwl fast = rampInput(40 * ps, inputEdgeFor(output), vdd, Thresholds{});
    expectAgreement(output, fast, {1 * fF, 7e3, 30 * fF}, {}, pair);
    expectAgreement(output, fast, {5 * fF, 1e3, 50 * fF}, {1.2, 1.5, 0.7, 0.03}, pair);
}

// A lower part that is not the switching device's law: on a rise it opens, on a fall it closes
TEST_P(PrechargedNodeAgainstReference, UnequalParts)
{
    Edge output = GetParam();
    auto pair = test::threeHighTopPair();
    expectAgreement(output, rampInput(10 * ps, inputEdgeFor(output), vdd, Thresholds{}), {5 * fF, 0.0, 0.0}, {}, pair);
    expectAgreement(output, rampInput(2.6e-9, inputEdgeFor(output), vdd, Thresholds{}), {0.5 * fF, 0.0, 0.0}, {},
                    pair);
    expectAgreement(output, rampInput(40 * ps, inputEdgeFor(output), vdd, Thresholds{}), {5 * fF, 1e3, 50 * fF},
                    {0.9, 0.6, 1.3, -0.03}, pair);
}

// An input that starts part of the way couples its step into the node at once
TEST_P(PrechargedNodeAgainstReference, StepInput)
{
    Edge output = GetParam();
    Pwl ramp = rampInput(30 * ps, inputEdgeFor(output), vdd, Thresholds{});
    double start = output == Edge::Fall ? 0.3 * vdd : 0.7 * vdd;
    Pwl stepped{{0.0, ramp.t.back()}, {start, ramp.v.back()}};
    expectAgreement(output, stepped, {3 * fF, 0.0, 0.0}, {}, test::prechargedPair());
}

INSTANTIATE_TEST_SUITE_P(BothEdges, PrechargedNodeAgainstReference, ::testing::Values(Edge::Fall, Edge::Rise),
                         [](const auto& info) {
                             return std::string(info.param == Edge::Fall ? "Fall" : "Rise");
                         });

// Before a fall the side net stops a threshold short of the high output, where the joining device's
// leakage meets the off device's. Before a rise it sits at ground with the output. A PMOS side
// device takes the same two levels on the opposite edges.
TEST(SideNode, RestLevels)
{
    auto pair = test::sidePair();
    const cell::SideNode& side = *pair.side;
    device::SizedLaw join = side.joinKind.law.at(side.join), leak = side.leakKind.law.at(*side.leak);
    double level = cell::innerLevel(leak, join, side.body, vdd, 0.0, vdd);
    EXPECT_GT(level, 0.5 * vdd);
    EXPECT_LT(level, vdd);
    PiLoad load{2 * fF, 0.0, 0.0};
    Pwl rise = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{}), fall = rampInput(20 * ps, Edge::Fall, vdd, Thresholds{});
    detail::StageEquations falling = detail::makeEquations(pair, Edge::Fall, rise, load, {});
    detail::StageEquations rising = detail::makeEquations(pair, Edge::Rise, fall, load, {});
    EXPECT_DOUBLE_EQ(falling.initialInner().side, level);
    EXPECT_DOUBLE_EQ(rising.frame(rising.initialInner().side), 0.0);

    auto pmos = pair;
    pmos.side->joinKind = pmos.side->leakKind = pair.pullUpKind;
    pmos.side->join = pmos.side->leak.emplace(pair.pullUp);
    device::SizedLaw pmosJoin = pmos.side->joinKind.law.at(pmos.side->join);
    double pmosLevel = cell::innerLevel(pmosJoin, pmosJoin, pmos.side->body, vdd, 0.0, vdd);
    EXPECT_DOUBLE_EQ(detail::makeEquations(pmos, Edge::Rise, fall, load, {}).initialInner().side, pmosLevel);
    detail::StageEquations pmosFall = detail::makeEquations(pmos, Edge::Fall, rise, load, {});
    EXPECT_DOUBLE_EQ(pmosFall.frame(pmosFall.initialInner().side), vdd);

    // With no way to the rail at all, the net rests at the output's level
    auto sealed = pair;
    sealed.side->leak.reset();
    EXPECT_DOUBLE_EQ(detail::makeEquations(sealed, Edge::Fall, rise, load, {}).initialInner().side, vdd);
}

// Charge flows from the higher end to the lower in both frames, the source is the lower end, and
// the slopes match differences on either side of the output.
TEST(SideNode, CurrentFollowsTheLowerEnd)
{
    auto pair = test::sidePair();
    PiLoad load{2 * fF, 0.0, 0.0};
    for (Edge edge : {Edge::Fall, Edge::Rise}) {
        Pwl input = rampInput(20 * ps, inputEdgeFor(edge), vdd, Thresholds{});
        detail::StageEquations eq = detail::makeEquations(pair, edge, input, load, {});
        ASSERT_TRUE(eq.side.has_value());
        EXPECT_EQ(eq.side->mirrored, edge == Edge::Rise);
        const detail::SidePath& side = *eq.side;
        for (auto [node, output] : {std::pair{0.9, 0.3}, std::pair{0.3, 0.9}, std::pair{0.6, 0.6}}) {
            SCOPED_TRACE(std::to_string(node) + " against " + std::to_string(output));
            double bySide = 0.0, byNode = 0.0, h = 1e-6, ignored = 0.0;
            double current = side.current(vdd, node, output, bySide, byNode);
            if (node > output)
                EXPECT_GT(current, 0.0);
            else if (node < output)
                EXPECT_LT(current, 0.0);
            else
                EXPECT_EQ(current, 0.0);
            double up = side.current(vdd, node + h, output, ignored, ignored);
            double across = side.current(vdd, node, output + h, ignored, ignored);
            EXPECT_NEAR(bySide, (up - current) / h, 1e-3 * std::abs(bySide) + 1e-9);
            EXPECT_NEAR(byNode, (across - current) / h, 1e-3 * std::abs(byNode) + 1e-9);
        }
        // The joining device's source is whichever end lies nearer its own rail
        device::SizedLaw join = pair.side->joinKind.law.at(pair.side->join);
        double bySide = 0.0, byNode = 0.0;
        double source = edge == Edge::Fall ? 0.3 : vdd - 0.9;
        EXPECT_DOUBLE_EQ(side.current(vdd, 0.9, 0.3, bySide, byNode),
                         join.current(vdd - (1.0 + pair.side->body) * source, 0.6));
    }
}

TEST(SideNode, BadSideNodesFail)
{
    auto pair = test::sidePair();
    Pwl rise = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    PiLoad load{2 * fF, 0.0, 0.0};
    auto empty = pair;
    empty.side->capacitance = 0.0;
    EXPECT_THROW(solveStage(empty, Edge::Fall, rise, load, {}), Error);
    auto garbled = pair;
    garbled.side->body = std::nan("");
    EXPECT_THROW(solveStage(garbled, Edge::Fall, rise, load, {}), Error);
    garbled = pair;
    garbled.side->capacitance = -1 * fF;
    EXPECT_THROW(solveStage(garbled, Edge::Rise, rampInput(20 * ps, Edge::Fall, vdd, Thresholds{}), load, {}), Error);
}

// At a slow input the side net gives up its charge to the falling output, which slows the edge, and
// kout scales its capacitance with the output's.
TEST(SideNode, SlowsAFall)
{
    auto pair = test::sidePair(), bare = pair;
    bare.side.reset();
    Pwl input = rampInput(2.6e-9, Edge::Rise, vdd, Thresholds{});
    PiLoad load{0.5 * fF, 0.0, 0.0};
    Thresholds th;
    auto timing = [&](const cell::SwitchingPair& p) {
        return measureArc(input, Edge::Rise, solveStage(p, Edge::Fall, input, load, {}), Edge::Fall, vdd, th);
    };
    ArcTiming with = timing(pair), without = timing(bare);
    EXPECT_GT(with.delayDriving, without.delayDriving);
    EXPECT_GT(with.slewDriving, without.slewDriving);
    detail::StageEquations eq = detail::makeEquations(pair, Edge::Fall, input, load, {1.0, 1.0, 1.3, 0.0});
    EXPECT_DOUBLE_EQ(eq.side->capacitance, 1.3 * pair.side->capacitance);
}

// Before a fall the switching device is off and the lower part holds the node at its rail, within
// the leakage; before a rise the closing path holds it there fully on. A step at the input's first
// point moves it by the coupled charge.
TEST(PrechargedNode, StartLevels)
{
    auto pair = test::prechargedPair();
    const cell::PrechargedNode& node = *pair.pullDownPrecharged;
    device::SizedLaw law = node.lowerKind.law.at(node.geometry);
    PiLoad load{2 * fF, 0.0, 0.0};
    detail::StageEquations fall =
        detail::makeEquations(pair, Edge::Fall, rampInput(20 * ps, Edge::Rise, vdd, Thresholds{}), load, {});
    double level = cell::prechargedLevel(law, law, node.body, vdd, 0.0, vdd);
    EXPECT_DOUBLE_EQ(fall.initialInner().opening, level);
    EXPECT_GE(level, 0.0);
    EXPECT_LT(level, 1e-3);
    EXPECT_FALSE(fall.openingInner.has_value());
    EXPECT_FALSE(fall.closingPrecharged.has_value());

    detail::StageEquations rise =
        detail::makeEquations(pair, Edge::Rise, rampInput(20 * ps, Edge::Fall, vdd, Thresholds{}), load, {});
    EXPECT_EQ(rise.initialInner().closing, 0.0);
    EXPECT_FALSE(rise.openingPrecharged.has_value());
    ASSERT_TRUE(rise.closingPrecharged.has_value());

    Factors factors{1.0, 1.5, 1.2, 0.0};
    detail::StageEquations steppedFall =
        detail::makeEquations(pair, Edge::Fall, Pwl{{0.0, 20 * ps}, {0.3, vdd}}, load, factors);
    EXPECT_NEAR(steppedFall.initialInner().opening, level + 1.5 * node.couplingCapacitance * 0.3 / (1.2 * node.capacitance),
                1e-12);
    detail::StageEquations steppedRise =
        detail::makeEquations(pair, Edge::Rise, Pwl{{0.0, 20 * ps}, {vdd - 0.3, 0.0}}, load, factors);
    EXPECT_NEAR(steppedRise.initialInner().closing, -1.5 * node.couplingCapacitance * 0.3 / (1.2 * node.capacitance),
                1e-12);
}

TEST(PrechargedNode, Level)
{
    auto pair = test::prechargedPair();
    const cell::PrechargedNode& node = *pair.pullDownPrecharged;
    device::SizedLaw law = node.lowerKind.law.at(node.geometry);
    // Both devices fully on with a few millivolts across share them nearly equally
    EXPECT_NEAR(cell::prechargedLevel(law, law, 0.0, vdd, vdd, 0.01), 0.005, 0.001);
    EXPECT_EQ(cell::prechargedLevel(law, law, 0.0, vdd, vdd, 0.0), 0.0);
    EXPECT_EQ(cell::prechargedLevel(law, law, 0.0, vdd, vdd, -0.1), 0.0);
    // With the whole supply across, a stronger switching device pulls the node further from the rail
    double half = cell::prechargedLevel(law, law, node.body, vdd, 0.5 * vdd, vdd);
    double full = cell::prechargedLevel(law, law, node.body, vdd, vdd, vdd);
    EXPECT_GT(half, 0.0);
    EXPECT_GT(full, half);
    EXPECT_LT(full, 0.5 * vdd);
    // A switching device with more body effect passes less and leaves the node nearer the rail
    EXPECT_LT(cell::prechargedLevel(law, law, 0.5, vdd, vdd, vdd), full);
}

// The body coefficient search of a precharged node ends on its bounds for a whole path far stronger
// or far weaker than its two parts can carry, and lies inside for one they match.
TEST(PrechargedNode, BodyCoefficientBounds)
{
    auto pair = test::threeHighTopPair();
    const cell::PrechargedNode& node = *pair.pullUpPrecharged;
    device::SizedLaw lower = node.lowerKind.law.at(node.geometry), upper = node.upperKind.law.at(node.geometry);
    auto scaled = [&](double share) {
        device::CurrentLaw law = node.upperKind.law;
        law.b *= share;
        return law.at(node.geometry);
    };
    EXPECT_EQ(cell::prechargedBody(lower, upper, scaled(2.0), vdd), 0.0);
    EXPECT_EQ(cell::prechargedBody(lower, upper, scaled(0.01), vdd), 1.0);

    // Over the fit's grid the parts in series carry 0.45 of the single device (geometric mean) at
    // no body effect and 0.35 at a coefficient of 1, so whole paths at 0.41 and 0.39 lie inside,
    // the weaker with more body
    double body = cell::prechargedBody(lower, upper, scaled(0.41), vdd);
    double weaker = cell::prechargedBody(lower, upper, scaled(0.39), vdd);
    EXPECT_GT(body, 0.0);
    EXPECT_LT(body, 1.0);
    EXPECT_GT(weaker, body);
    EXPECT_LT(weaker, 1.0);

    device::CurrentLaw dead = node.upperKind.law;
    dead.b = 0.0;
    EXPECT_THROW(cell::prechargedBody(lower, upper, dead.at(node.geometry), vdd), Error);
}

TEST(PrechargedNode, BadNodesFail)
{
    auto pair = test::prechargedPair();
    Pwl rise = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    Pwl fall = rampInput(20 * ps, Edge::Fall, vdd, Thresholds{});
    PiLoad load{2 * fF, 0.0, 0.0};
    auto empty = pair;
    empty.pullDownPrecharged->capacitance = 0.0;
    EXPECT_THROW(solveStage(empty, Edge::Fall, rise, load, {}), Error);
    EXPECT_THROW(solveStage(empty, Edge::Rise, fall, load, {}), Error);
    auto garbled = pair;
    garbled.pullDownPrecharged->body = std::nan("");
    EXPECT_THROW(solveStage(garbled, Edge::Fall, rise, load, {}), Error);
    garbled = pair;
    garbled.pullDownPrecharged->couplingCapacitance = -1 * fF;
    EXPECT_THROW(solveStage(garbled, Edge::Rise, fall, load, {}), Error);
    garbled = pair;
    garbled.pullDownPrecharged->couplingCapacitance = std::nan("");
    EXPECT_THROW(solveStage(garbled, Edge::Fall, rise, load, {}), Error);

    // A path keeps one node or the other
    auto both = pair;
    both.pullDownInner = test::stackPair().pullDownInner;
    EXPECT_THROW(solveStage(both, Edge::Fall, rise, load, {}), Error);
    EXPECT_THROW(solveStage(both, Edge::Rise, fall, load, {}), Error);
}

// With its body coefficient fitted, so that its parts carry the stack kind's current, and its gate
// coupling left out, a precharged node gives its charge to the output early in the edge: the output
// passes its first level sooner than on the stack kind's law alone. The node is then drawn from its
// rail and holds the switching device back, so the edge from 20 to 80% takes longer.
TEST(PrechargedNode, ChargeReachesTheOutputEarly)
{
    for (auto pair : {test::prechargedPair(), test::threeHighTopPair()}) {
        Edge output = pair.pullDownPrecharged ? Edge::Fall : Edge::Rise;
        SCOPED_TRACE(output == Edge::Fall ? "fall" : "rise");
        cell::PrechargedNode& node = output == Edge::Fall ? *pair.pullDownPrecharged : *pair.pullUpPrecharged;
        const device::DeviceKind& whole = output == Edge::Fall ? pair.pullDownKind : pair.pullUpKind;
        node.body = cell::prechargedBody(node.lowerKind.law.at(node.geometry), node.upperKind.law.at(node.geometry),
                                         whole.law.at(node.geometry), vdd);
        node.couplingCapacitance = 0.0;
        Pwl input = rampInput(10 * ps, inputEdgeFor(output), vdd, Thresholds{});
        PiLoad load{1 * fF, 0.0, 0.0};
        Thresholds th;
        StageResponse with = solveStage(pair, output, input, load, {});
        auto without = pair;
        without.pullDownPrecharged.reset();
        without.pullUpPrecharged.reset();
        StageResponse stack = solveStage(without, output, input, load, {});
        double first = output == Edge::Fall ? 0.8 * vdd : 0.2 * vdd;
        EXPECT_LT(with.driving.crossing(first, output), stack.driving.crossing(first, output));
        ArcTiming a = measureArc(input, inputEdgeFor(output), with, output, vdd, th);
        ArcTiming b = measureArc(input, inputEdgeFor(output), stack, output, vdd, th);
        EXPECT_GT(a.slewDriving, b.slewDriving);
    }
}

// Deep in its linear region, where the factors are gone, a precharged node path carries the stack
// kind's current, as an inner node path does.
TEST(PrechargedNode, LinearRegionCarriesTheStackCurrent)
{
    auto pair = test::prechargedPair();
    Pwl input = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    PiLoad shielded{1 * fF, 1e6, 1e-12};
    StageResponse response = solveStage(pair, Edge::Fall, input, shielded, {0.9, 1.0, 1.0, 0.02});
    device::SizedLaw stack = pair.pullDownKind.law.at(pair.pullDown);
    double late = 300 * ps;
    double v1 = response.driving.at(late), v2 = response.far.at(late);
    EXPECT_LT(v1, 0.1 * vdd);
    double resistor = (v1 - v2) / shielded.r;
    EXPECT_NEAR(stack.current(vdd, v1), -resistor, 2e-3 * std::abs(resistor));

    // The two devices alone carry several percent less there
    const cell::PrechargedNode& node = *pair.pullDownPrecharged;
    device::SizedLaw single = node.lowerKind.law.at(node.geometry);
    double level = cell::prechargedLevel(single, single, node.body, vdd, vdd, v1);
    EXPECT_LT(single.current(vdd, level), 0.95 * stack.current(vdd, v1));
}

// a21oi_1's B1 arcs with A1 high and A2 low keep a side node and, on the pull-up that switches at
// its top, a precharged node at once; the solve and the RK4 of both must still agree.
class SideAndPrechargedAgainstReference : public ::testing::TestWithParam<Edge> {};

TEST_P(SideAndPrechargedAgainstReference, FastSlowAndShielded)
{
    Edge output = GetParam();
    auto pair = test::sidePair();
    auto top = test::threeHighTopPair();
    pair.pullUpPrecharged = top.pullUpPrecharged;
    pair.pullUpKind = top.pullUpKind;
    Edge input = inputEdgeFor(output);
    expectAgreement(output, rampInput(10 * ps, input, vdd, Thresholds{}), {5 * fF, 0.0, 0.0}, {}, pair);
    expectAgreement(output, rampInput(2.6e-9, input, vdd, Thresholds{}), {0.5 * fF, 0.0, 0.0}, {}, pair);
    expectAgreement(output, rampInput(40 * ps, input, vdd, Thresholds{}), {5 * fF, 1e3, 50 * fF},
                    {1.2, 1.5, 0.7, 0.03}, pair);
}

INSTANTIATE_TEST_SUITE_P(BothEdges, SideAndPrechargedAgainstReference, ::testing::Values(Edge::Fall, Edge::Rise),
                         [](const auto& info) {
                             return std::string(info.param == Edge::Fall ? "Fall" : "Rise");
                         });

// The held channels move charge with the node levels, on every kind of kept node and on node 1
class HeldChannelsAgainstReference : public ::testing::TestWithParam<Edge> {
protected:
    void expectEveryCase(const cell::SwitchingPair& pair)
    {
        Edge output = GetParam();
        Edge input = inputEdgeFor(output);
        expectAgreement(output, rampInput(10 * ps, input, vdd, Thresholds{}), {5 * fF, 0.0, 0.0}, {}, pair);
        expectAgreement(output, rampInput(2.6e-9, input, vdd, Thresholds{}), {0.5 * fF, 0.0, 0.0}, {}, pair);
        expectAgreement(output, rampInput(40 * ps, input, vdd, Thresholds{}), {1 * fF, 7e3, 30 * fF}, {}, pair);
        expectAgreement(output, rampInput(40 * ps, input, vdd, Thresholds{}), {5 * fF, 1e3, 50 * fF},
                        {1.2, 1.5, 0.7, 0.03}, pair);
    }
};

TEST_P(HeldChannelsAgainstReference, InnerNode) { expectEveryCase(test::withHeldChannels(test::stackPair())); }
TEST_P(HeldChannelsAgainstReference, ThreeHighInnerNode)
{
    expectEveryCase(test::withHeldChannels(test::threeHighPair()));
}
TEST_P(HeldChannelsAgainstReference, SideNode) { expectEveryCase(test::withHeldChannels(test::sidePair())); }
TEST_P(HeldChannelsAgainstReference, PrechargedNode)
{
    expectEveryCase(test::withHeldChannels(test::prechargedPair()));
}
TEST_P(HeldChannelsAgainstReference, ThreeHighPrechargedNode)
{
    expectEveryCase(test::withHeldChannels(test::threeHighTopPair()));
}

// An input that starts part of the way couples its step into the kept nodes at once, over their
// capacitance with the held channels
TEST_P(HeldChannelsAgainstReference, StepInput)
{
    Edge output = GetParam();
    Pwl ramp = rampInput(30 * ps, inputEdgeFor(output), vdd, Thresholds{});
    double start = output == Edge::Fall ? 0.3 * vdd : 0.7 * vdd;
    Pwl stepped{{0.0, ramp.t.back()}, {start, ramp.v.back()}};
    for (const cell::SwitchingPair& pair : {test::prechargedPair(), test::threeHighTopPair(), test::stackPair()}) {
        SCOPED_TRACE(pair.pullDownKind.name + " " + pair.pullUpKind.name);
        expectAgreement(output, stepped, {3 * fF, 0.0, 0.0}, {}, test::withHeldChannels(pair));
    }
}

INSTANTIATE_TEST_SUITE_P(BothEdges, HeldChannelsAgainstReference, ::testing::Values(Edge::Fall, Edge::Rise),
                         [](const auto& info) {
                             return std::string(info.param == Edge::Fall ? "Fall" : "Rise");
                         });

// Meyer's split of the upper device's channel between the output and the inner node: half each at
// Vds = 0, two thirds on the source and none on the drain in saturation, and nothing with the gate
// below threshold. A rise takes the same device on the closing side in the mirrored frame.
TEST(HeldChannels, MeyerSplitAtEachBias)
{
    cell::SwitchingPair pair = test::withHeldChannels(test::stackPair());
    const cell::HeldChannel& held = pair.held.front();
    double channel = held.kind.capacitance.gatePerArea * held.geometry.width * held.geometry.length;
    Pwl rise = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    detail::StageEquations fall = detail::makeEquations(pair, Edge::Fall, rise, {2 * fF, 0.0, 0.0}, {});
    ASSERT_EQ(fall.held.size(), 1u);

    detail::InnerState inner;
    inner.opening = 0.1;
    detail::ChannelLoad linear = fall.channelLoad(0.1, inner);
    EXPECT_NEAR(linear.output, 0.5 * channel, 0.01 * channel);
    EXPECT_NEAR(linear.inner.opening, 0.5 * channel, 0.01 * channel);
    EXPECT_EQ(linear.inner.closing, 0.0);

    inner.opening = 0.0;
    detail::ChannelLoad saturated = fall.channelLoad(vdd, inner);
    EXPECT_EQ(saturated.output, 0.0);
    EXPECT_NEAR(saturated.inner.opening, 2.0 / 3.0 * channel, 0.01 * channel);

    // Between the two the drain side falls and the source side grows
    detail::ChannelLoad between = fall.channelLoad(0.3, inner);
    EXPECT_GT(between.output, 0.0);
    EXPECT_LT(between.output, linear.output);
    EXPECT_GT(between.inner.opening, linear.inner.opening);
    EXPECT_LT(between.inner.opening, saturated.inner.opening);

    inner.opening = 1.1;
    detail::ChannelLoad off = fall.channelLoad(vdd, inner);
    EXPECT_LT(off.output + off.inner.opening, 0.01 * channel);

    // kout scales the channel with the rest of the node's capacitance
    detail::StageEquations scaled = detail::makeEquations(pair, Edge::Fall, rise, {2 * fF, 0.0, 0.0}, {1.0, 1.0, 1.3, 0.0});
    inner.opening = 0.1;
    EXPECT_NEAR(scaled.channelLoad(0.1, inner).output, 1.3 * linear.output, 1e-9 * linear.output);
    EXPECT_NEAR(scaled.nodeCapacitance(0.1, inner), scaled.capacitance + 1.3 * linear.output, 1e-25);

    // Before a rise the output and the node both sit at ground, which is VDD in the solver's frame
    Pwl fallingInput = rampInput(20 * ps, Edge::Fall, vdd, Thresholds{});
    detail::StageEquations mirrored = detail::makeEquations(pair, Edge::Rise, fallingInput, {2 * fF, 0.0, 0.0}, {});
    detail::ChannelLoad rest = mirrored.channelLoad(vdd, {});
    EXPECT_NEAR(rest.output, 0.5 * channel, 0.01 * channel);
    EXPECT_NEAR(rest.inner.closing, 0.5 * channel, 0.01 * channel);
    EXPECT_EQ(rest.inner.opening, 0.0);
}

// The channels move the answer by far more than the bounds of the comparisons above, except on a
// precharged node of the closing path, which stays at its rail
TEST(HeldChannels, ChangeTheResponse)
{
    for (Edge output : {Edge::Fall, Edge::Rise}) {
        Pwl input = rampInput(10 * ps, inputEdgeFor(output), vdd, Thresholds{});
        Thresholds th;
        std::vector<cell::SwitchingPair> pairs = {test::stackPair(), test::threeHighPair(), test::sidePair()};
        pairs.push_back(output == Edge::Fall ? test::prechargedPair() : test::threeHighTopPair());
        for (const cell::SwitchingPair& pair : pairs) {
            SCOPED_TRACE(std::to_string(&pair - pairs.data()) + (output == Edge::Fall ? " fall" : " rise"));
            ArcTiming without = measureArc(input, inputEdgeFor(output), solveStage(pair, output, input, {2 * fF, 0.0, 0.0}, {}),
                                           output, vdd, th);
            cell::SwitchingPair heldPair = test::withHeldChannels(pair);
            ArcTiming with = measureArc(input, inputEdgeFor(output),
                                        solveStage(heldPair, output, input, {2 * fF, 0.0, 0.0}, {}), output, vdd, th);
            EXPECT_GT(std::abs(with.slewDriving - without.slewDriving), 0.02 * without.slewDriving);
        }
    }
}

// A held device on a node that the stage does not keep, or with a garbled size, is refused
TEST(HeldChannels, BadDevicesFail)
{
    Pwl rise = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    cell::SwitchingPair stray = test::withHeldChannels(test::stackPair());
    stray.pullDownInner.reset();
    EXPECT_THROW(detail::makeEquations(stray, Edge::Fall, rise, {2 * fF, 0.0, 0.0}, {}), Error);
    cell::SwitchingPair side = test::withHeldChannels(test::stackPair());
    side.held.front().ends[1].node = cell::HeldChannel::Node::Side;
    EXPECT_THROW(detail::makeEquations(side, Edge::Fall, rise, {2 * fF, 0.0, 0.0}, {}), Error);
    cell::SwitchingPair negative = test::withHeldChannels(test::stackPair());
    negative.held.front().kind.capacitance.gatePerArea = -1e-2;
    EXPECT_THROW(detail::makeEquations(negative, Edge::Fall, rise, {2 * fF, 0.0, 0.0}, {}), Error);
    cell::SwitchingPair body = test::withHeldChannels(test::stackPair());
    body.held.front().body = std::nan("");
    EXPECT_THROW(detail::makeEquations(body, Edge::Fall, rise, {2 * fF, 0.0, 0.0}, {}), Error);
}

// The jump of a precharged node at a stepped input, worked out from Meyer's split at rest. Before a
// fall the held device sits from the node, a hair above ground, to ground; before a rise the node
// and ground both sit at the device's own rail, so half the channel is on the node.
TEST(HeldChannels, StepJumpTakesTheChannels)
{
    cell::SwitchingPair pair = test::withHeldChannels(test::prechargedPair());
    const cell::PrechargedNode& node = *pair.pullDownPrecharged;
    const cell::HeldChannel& held = pair.held.front();
    ASSERT_EQ(held.ends[1].node, cell::HeldChannel::Node::Ground);
    device::SizedLaw law = held.kind.law.at(held.geometry);
    double channel = held.kind.capacitance.gatePerArea * held.geometry.width * held.geometry.length;
    PiLoad load{2 * fF, 0.0, 0.0};
    double step = 0.3;

    detail::StageEquations fall = detail::makeEquations(pair, Edge::Fall, Pwl{{0.0, 20 * ps}, {step, vdd}}, load, {});
    device::SizedLaw lower = node.lowerKind.law.at(node.geometry), upper = node.upperKind.law.at(node.geometry);
    double rest = cell::prechargedLevel(lower, upper, node.body, vdd, 0.0, vdd);
    double overdrive = vdd - law.threshold(rest);
    double weight = 1.0 / (1.0 + std::exp(-overdrive * law.inverseWidth));
    double drainSide = 1.0 / (2.0 - rest / overdrive);
    double onNode = 2.0 / 3.0 * channel * weight * (1.0 - drainSide * drainSide);
    EXPECT_NEAR(onNode, 0.5 * channel, 0.01 * channel);
    EXPECT_NEAR(fall.initialInner().opening, rest + node.couplingCapacitance * step / (node.capacitance + onNode),
                1e-9);
    // The node's own capacitance alone would move it by more than half as much again
    EXPECT_GT(node.couplingCapacitance * step / node.capacitance,
              1.5 * node.couplingCapacitance * step / (node.capacitance + onNode));

    detail::StageEquations rise =
        detail::makeEquations(pair, Edge::Rise, Pwl{{0.0, 20 * ps}, {vdd - step, 0.0}}, load, {});
    overdrive = vdd - law.threshold(0.0);
    weight = 1.0 / (1.0 + std::exp(-overdrive * law.inverseWidth));
    onNode = 0.5 * channel * weight;
    EXPECT_NEAR(rise.initialInner().closing, -node.couplingCapacitance * step / (node.capacitance + onNode), 1e-9);

    // Without a step the node starts at rest
    detail::StageEquations ramped = detail::makeEquations(pair, Edge::Fall, Pwl{{0.0, 20 * ps}, {0.0, vdd}}, load, {});
    EXPECT_DOUBLE_EQ(ramped.initialInner().opening, rest);
}

// Meyer's split against its closed form, with r = Vds / Vov and the channel weighted by the softplus
// slope of the overdrive: the source end takes 2/3 (1 - ((1 - r) / (2 - r))^2) and the drain end
// 2/3 (1 - (1 / (2 - r))^2), and at r >= 1 the drain end none. Below 1 mV of overdrive r is taken
// against 1 mV, so at or below threshold the split is the saturated one times a weight of at most
// one half.
TEST(HeldChannels, MeyerSplitAgainstTheClosedForm)
{
    cell::SwitchingPair pair = test::withHeldChannels(test::stackPair());
    const cell::HeldChannel& held = pair.held.front();
    ASSERT_EQ(held.ends[0].node, cell::HeldChannel::Node::Output);
    ASSERT_EQ(held.ends[1].node, cell::HeldChannel::Node::PullDown);
    device::SizedLaw law = held.kind.law.at(held.geometry);
    double channel = held.kind.capacitance.gatePerArea * held.geometry.width * held.geometry.length;
    Pwl rise = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    detail::StageEquations fall = detail::makeEquations(pair, Edge::Fall, rise, {2 * fF, 0.0, 0.0}, {});

    auto weight = [&](double overdrive) { return 1.0 / (1.0 + std::exp(-overdrive * law.inverseWidth)); };
    auto sourceEnd = [](double r) {
        double side = (1.0 - std::min(r, 1.0)) / (2.0 - std::min(r, 1.0));
        return 2.0 / 3.0 * (1.0 - side * side);
    };
    auto drainEnd = [](double r) {
        double side = 1.0 / (2.0 - std::min(r, 1.0));
        return 2.0 / 3.0 * (1.0 - side * side);
    };
    // Load on the output and on the node with the source at `source` V and Vds of `vds`, the source on
    // the node or on the output
    struct Split {
        double source, drain;
    };
    auto split = [&](double source, double vds, bool sourceOnNode) {
        detail::InnerState inner;
        inner.opening = sourceOnNode ? source : source + vds;
        detail::ChannelLoad load = fall.channelLoad(sourceOnNode ? source + vds : source, inner);
        return sourceOnNode ? Split{load.inner.opening, load.output} : Split{load.output, load.inner.opening};
    };
    // Source level for an overdrive at a given Vds
    auto sourceFor = [&](double overdrive, double vds) {
        return (vdd - law.threshold(vds) - overdrive) / (1.0 + held.body);
    };
    // Vds at a given r with the source at `source`, through the threshold's fall with Vds
    auto vdsAt = [&](double r, double source) {
        double vds = 0.0;
        for (int i = 0; i < 50; ++i)
            vds = r * (vdd - (1.0 + held.body) * source - law.threshold(vds));
        return vds;
    };

    const double source = 0.2;
    for (bool sourceOnNode : {true, false}) {
        SCOPED_TRACE(sourceOnNode ? "source on the node" : "source on the output");
        double half = vdsAt(0.5, source);
        double overdrive = vdd - (1.0 + held.body) * source - law.threshold(half);
        ASSERT_GT(overdrive, 0.3);
        Split middle = split(source, half, sourceOnNode);
        EXPECT_NEAR(middle.source, 16.0 / 27.0 * channel * weight(overdrive), 1e-6 * channel);
        EXPECT_NEAR(middle.drain, 10.0 / 27.0 * channel * weight(overdrive), 1e-6 * channel);

        // Just below and just above Vov the split is the closed form, and nearly the same
        Split below = split(source, vdsAt(0.99, source), sourceOnNode);
        Split above = split(source, vdsAt(1.01, source), sourceOnNode);
        double belowWeight = weight(vdd - (1.0 + held.body) * source - law.threshold(vdsAt(0.99, source)));
        double aboveWeight = weight(vdd - (1.0 + held.body) * source - law.threshold(vdsAt(1.01, source)));
        EXPECT_NEAR(below.source, sourceEnd(0.99) * channel * belowWeight, 1e-6 * channel);
        EXPECT_NEAR(below.drain, drainEnd(0.99) * channel * belowWeight, 1e-6 * channel);
        EXPECT_NEAR(above.source, 2.0 / 3.0 * channel * aboveWeight, 1e-6 * channel);
        EXPECT_EQ(above.drain, 0.0);
        EXPECT_NEAR(below.source, above.source, 0.001 * channel);
        EXPECT_NEAR(below.drain, above.drain, 0.02 * channel);

        // Either side of threshold, with Vds of half a millivolt and of 0.1 V
        for (double overdrive : {-1e-3, 1e-3}) {
            SCOPED_TRACE(overdrive);
            Split small = split(sourceFor(overdrive, 0.5e-3), 0.5e-3, sourceOnNode);
            EXPECT_NEAR(small.source, 16.0 / 27.0 * channel * weight(overdrive), 1e-6 * channel);
            EXPECT_NEAR(small.drain, 10.0 / 27.0 * channel * weight(overdrive), 1e-6 * channel);
            Split wide = split(sourceFor(overdrive, 0.1), 0.1, sourceOnNode);
            EXPECT_NEAR(wide.source, 2.0 / 3.0 * channel * weight(overdrive), 1e-6 * channel);
            EXPECT_EQ(wide.drain, 0.0);
        }
        EXPECT_LT(weight(-1e-3), 0.5);
        EXPECT_GT(weight(1e-3), 0.5);
    }
}

// Which end of a held device is listed first makes no difference to the load on any node
TEST(HeldChannels, EndsSwapped)
{
    std::vector<cell::SwitchingPair> pairs = {test::stackPair(), test::threeHighPair(), test::sidePair(),
                                              test::prechargedPair(), test::threeHighTopPair()};
    for (const cell::SwitchingPair& bare : pairs) {
        cell::SwitchingPair pair = test::withHeldChannels(bare);
        cell::SwitchingPair swapped = pair;
        for (cell::HeldChannel& held : swapped.held)
            std::swap(held.ends[0], held.ends[1]);
        for (Edge output : {Edge::Fall, Edge::Rise}) {
            SCOPED_TRACE(bare.pullDownKind.name + " " + bare.pullUpKind.name + (output == Edge::Fall ? " fall" : " rise"));
            Pwl input = rampInput(20 * ps, inputEdgeFor(output), vdd, Thresholds{});
            detail::StageEquations first = detail::makeEquations(pair, output, input, {2 * fF, 0.0, 0.0}, {});
            detail::StageEquations second = detail::makeEquations(swapped, output, input, {2 * fF, 0.0, 0.0}, {});
            for (double v1 : {0.05, 0.6, 1.15})
                for (double level : {0.0, 0.03, 0.5, 1.0}) {
                    detail::InnerState inner{level, 0.8 * level, 1.1 - level};
                    detail::ChannelLoad a = first.channelLoad(v1, inner), b = second.channelLoad(v1, inner);
                    double scale = 1e-12 * (a.output + a.inner.opening + a.inner.closing + a.inner.side) + 1e-30;
                    EXPECT_NEAR(a.output, b.output, scale);
                    EXPECT_NEAR(a.inner.opening, b.inner.opening, scale);
                    EXPECT_NEAR(a.inner.closing, b.inner.closing, scale);
                    EXPECT_NEAR(a.inner.side, b.inner.side, scale);
                }
        }
    }
}

// A held device with a garbled share or size, or held on with an end on the other rail, is refused
// with its name
TEST(HeldChannels, BadSharesSizesAndRails)
{
    Pwl rise = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    auto refused = [&](const cell::SwitchingPair& pair, Edge output, const std::string& part) {
        Pwl input = output == Edge::Fall ? rise : rampInput(20 * ps, Edge::Fall, vdd, Thresholds{});
        try {
            detail::makeEquations(pair, output, input, {2 * fF, 0.0, 0.0}, {});
            ADD_FAILURE() << "accepted a held device with " << part;
        } catch (const Error& error) {
            EXPECT_NE(std::string(error.what()).find("XH"), std::string::npos) << error.what();
            EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
        }
    };
    const cell::SwitchingPair precharged = test::withHeldChannels(test::threeHighTopPair());
    ASSERT_EQ(precharged.held.size(), 2u);
    ASSERT_DOUBLE_EQ(precharged.held[1].ends[0].share, 0.5);
    for (double share : {std::nan(""), -0.1, 0.0, std::nextafter(1.0, 2.0), 1.5}) {
        SCOPED_TRACE(share);
        cell::SwitchingPair pair = precharged;
        pair.held[1].ends[0].share = share;
        refused(pair, Edge::Rise, "share");
    }
    for (double share : {1e-3, 1.0}) {
        cell::SwitchingPair pair = precharged;
        pair.held[1].ends[0].share = share;
        EXPECT_NO_THROW(detail::makeEquations(pair, Edge::Rise, rampInput(20 * ps, Edge::Fall, vdd, Thresholds{}),
                                              {2 * fF, 0.0, 0.0}, {}));
    }

    cell::SwitchingPair narrow = test::withHeldChannels(test::stackPair());
    narrow.held.front().geometry.width = 0.0;
    refused(narrow, Edge::Fall, "width");
    cell::SwitchingPair shortened = test::withHeldChannels(test::stackPair());
    shortened.held.front().geometry.length = 0.0;
    refused(shortened, Edge::Fall, "length");
    cell::SwitchingPair garbled = test::withHeldChannels(test::stackPair());
    garbled.held.front().geometry.length = std::nan("");
    refused(garbled, Edge::Fall, "length");

    // An NMOS held on from the node to the supply, and a PMOS from the node to ground
    cell::SwitchingPair nmos = test::withHeldChannels(test::prechargedPair());
    nmos.held.front().ends[1].node = cell::HeldChannel::Node::Supply;
    refused(nmos, Edge::Fall, "an NMOS held on with an end on the supply");
    refused(nmos, Edge::Rise, "an NMOS held on with an end on the supply");
    cell::SwitchingPair pmos = precharged;
    pmos.held[1].ends[1].node = cell::HeldChannel::Node::Ground;
    refused(pmos, Edge::Rise, "a PMOS held on with an end on ground");
}

// A piece across which node 1's capacitance moves by 4.9% is kept and one with 5.1% is halved, in
// either direction
TEST(HeldChannels, CapacitanceStepLimit)
{
    const double start = 4.0 * fF;
    EXPECT_FALSE(detail::capacitanceMovesTooFar(start, 1.049 * start));
    EXPECT_TRUE(detail::capacitanceMovesTooFar(start, 1.051 * start));
    EXPECT_FALSE(detail::capacitanceMovesTooFar(start, 0.951 * start));
    EXPECT_TRUE(detail::capacitanceMovesTooFar(start, 0.949 * start));
    EXPECT_FALSE(detail::capacitanceMovesTooFar(start, start));
    EXPECT_THROW(detail::capacitanceMovesTooFar(start, std::nan("")), Error);
    EXPECT_THROW(detail::capacitanceMovesTooFar(0.0, start), Error);
    EXPECT_THROW(detail::capacitanceMovesTooFar(start, -start), Error);
    EXPECT_THROW(detail::capacitanceMovesTooFar(std::numeric_limits<double>::infinity(), start), Error);
}
