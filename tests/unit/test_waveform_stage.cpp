#include "core/error.h"
#include "timing/reference.h"
#include "timing/waveform.h"
#include "waveform_fixture.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

using namespace ec;
using namespace ec::timing;
using namespace ec::test;

namespace {

// Closed form and reference share everything but the solution method, so they must agree within
// 0.5% or 0.1 ps, whichever is larger.
void expectClose(double closed, double numeric, const std::string& what)
{
    double bound = std::max(0.005 * std::abs(numeric), 0.1 * ps);
    EXPECT_NEAR(closed, numeric, bound) << what;
}

struct Comparison {
    StageResponse closed;
    ArcTiming closedTiming;
    ArcTiming numericTiming;
    double numericCharge;
};

Comparison compare(Edge output, const Pwl& input, const PiLoad& load, const Factors& factors = {})
{
    auto pair = test::inverterPair();
    Thresholds th;
    Comparison result;
    result.closed = solveStage(pair, output, input, load, factors);
    double duration = result.closed.driving.t.back() - input.t.front();
    StageResponse numeric = integrateStage(pair, output, input, load, factors, 0.01 * ps, duration);
    result.closedTiming = measureArc(input, inputEdgeFor(output), result.closed, output, vdd, th);
    result.numericTiming = measureArc(input, inputEdgeFor(output), numeric, output, vdd, th);
    result.numericCharge = numeric.shortCircuitCharge;
    return result;
}

void expectAgreement(const Comparison& c)
{
    expectClose(c.closedTiming.delayDriving, c.numericTiming.delayDriving, "driving delay");
    expectClose(c.closedTiming.slewDriving, c.numericTiming.slewDriving, "driving slew");
    expectClose(c.closedTiming.delayFar, c.numericTiming.delayFar, "far delay");
    expectClose(c.closedTiming.slewFar, c.numericTiming.slewFar, "far slew");
    // Short-circuit charge within 1% or 0.01 fC
    EXPECT_NEAR(c.closed.shortCircuitCharge, c.numericCharge,
                std::max(0.01 * std::abs(c.numericCharge), 0.01 * fF));
}

const std::vector<std::string> fastOrder{"off", "saturated-ramp", "saturated-settled",
                                         "linear-settled"};
const std::vector<std::string> slowOrder{"off", "saturated-ramp", "linear-ramp", "linear-settled"};

double delayOf(const StageResponse& response, const Pwl& input, Edge output)
{
    return measureArc(input, inputEdgeFor(output), response, output, vdd, Thresholds{})
        .delayDriving;
}

}  // namespace

class StageAgainstReference : public ::testing::TestWithParam<Edge> {};

TEST_P(StageAgainstReference, FastInput)
{
    Edge output = GetParam();
    Pwl input = rampInput(10 * ps, inputEdgeFor(output), vdd, Thresholds{});
    Comparison c = compare(output, input, {5 * fF, 0.0, 0.0});
    EXPECT_EQ(c.closed.regions, fastOrder);
    expectAgreement(c);
}

TEST_P(StageAgainstReference, SlowInput)
{
    Edge output = GetParam();
    Pwl input = rampInput(2.6e-9, inputEdgeFor(output), vdd, Thresholds{});
    Comparison c = compare(output, input, {0.5 * fF, 0.0, 0.0});
    EXPECT_EQ(c.closed.regions, slowOrder);
    expectAgreement(c);
}

TEST_P(StageAgainstReference, LargeFarCapacitance)
{
    Edge output = GetParam();
    Pwl input = rampInput(10 * ps, inputEdgeFor(output), vdd, Thresholds{});
    Comparison c = compare(output, input, {0.5 * fF, 5e3, 300 * fF});
    EXPECT_EQ(c.closed.regions, fastOrder);
    expectAgreement(c);

    // The far node crosses 50% well inside the last region, which has no end.
    double lastStart = c.closed.regionStarts.back();
    double farCrossing = input.t.front() + c.closedTiming.delayFar + 10 * ps / 0.6 / 2;
    EXPECT_GT(farCrossing, 10.0 * lastStart);
    EXPECT_GT(c.closedTiming.delayFar, 50.0 * c.closedTiming.delayDriving);
}

TEST_P(StageAgainstReference, ModerateLoadsAndFactors)
{
    Edge output = GetParam();
    Pwl input = rampInput(650 * ps, inputEdgeFor(output), vdd, Thresholds{});
    expectAgreement(compare(output, input, {4 * fF, 2e3, 20 * fF}));
    Pwl fast = rampInput(40 * ps, inputEdgeFor(output), vdd, Thresholds{});
    expectAgreement(compare(output, fast, {5 * fF, 1e3, 50 * fF}, {1.2, 1.5, 0.7, 0.03}));
}

// A stage driven by another stage's closed-form waveform, many segments long
TEST_P(StageAgainstReference, ChainedWaveformInput)
{
    Edge output = GetParam();
    auto pair = test::inverterPair();
    Edge inner = inputEdgeFor(output);
    Pwl ramp = rampInput(100 * ps, inputEdgeFor(inner), vdd, Thresholds{});
    StageResponse first = solveStage(pair, inner, ramp, {3 * fF, 0.0, 0.0}, {});
    ASSERT_GE(first.driving.t.size(), 7u);
    Comparison c = compare(output, first.driving, {2 * fF, 1e3, 10 * fF});
    expectAgreement(c);
}

INSTANTIATE_TEST_SUITE_P(BothEdges, StageAgainstReference, ::testing::Values(Edge::Fall, Edge::Rise),
                         [](const auto& info) {
                             return std::string(info.param == Edge::Fall ? "Fall" : "Rise");
                         });

TEST(StageLimits, ZeroResistanceLumpsBothCapacitances)
{
    auto pair = test::inverterPair();
    Pwl input = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    double lumped = delayOf(solveStage(pair, Edge::Fall, input, {6 * fF, 0.0, 0.0}, {}), input,
                            Edge::Fall);
    StageResponse zero = solveStage(pair, Edge::Fall, input, {1 * fF, 0.0, 5 * fF}, {});
    EXPECT_NEAR(delayOf(zero, input, Edge::Fall), lumped, 1e-6 * lumped);
    EXPECT_EQ(zero.far.v, zero.driving.v);

    // The two-pole path with a tiny R tends to the same answer
    StageResponse small = solveStage(pair, Edge::Fall, input, {1 * fF, 1.0, 5 * fF}, {});
    EXPECT_NEAR(delayOf(small, input, Edge::Fall), lumped, 0.001 * lumped);
}

TEST(StageLimits, ZeroFarCapacitanceLeavesC1Alone)
{
    auto pair = test::inverterPair();
    Pwl input = rampInput(20 * ps, Edge::Fall, vdd, Thresholds{});
    double alone = delayOf(solveStage(pair, Edge::Rise, input, {2 * fF, 0.0, 0.0}, {}), input,
                           Edge::Rise);
    StageResponse open = solveStage(pair, Edge::Rise, input, {2 * fF, 5e3, 0.0}, {});
    EXPECT_NEAR(delayOf(open, input, Edge::Rise), alone, 1e-6 * alone);
    EXPECT_EQ(open.far.v, open.driving.v);

    StageResponse tiny = solveStage(pair, Edge::Rise, input, {2 * fF, 5e3, 1e-20}, {});
    EXPECT_NEAR(delayOf(tiny, input, Edge::Rise), alone, 0.001 * alone);
}

TEST(StageLimits, StepIsTheLimitOfFastRamps)
{
    auto pair = test::inverterPair();
    PiLoad load{3 * fF, 1e3, 10 * fF};
    for (Edge output : {Edge::Fall, Edge::Rise}) {
        Edge inputEdge = inputEdgeFor(output);
        Pwl step = rampInput(0.0, inputEdge, vdd, Thresholds{});
        StageResponse stepResponse = solveStage(pair, output, step, load, {});
        EXPECT_EQ(stepResponse.regions.front(), "saturated-settled");
        double stepDelay = delayOf(stepResponse, step, output);
        // The gap closes in proportion to the ramp time, with no offset left at the step.
        double previous = 1.0;
        for (double slew : {4 * ps, 1 * ps, 0.25 * ps, 0.0625 * ps}) {
            Pwl ramp = rampInput(slew, inputEdge, vdd, Thresholds{});
            double gap = std::abs(delayOf(solveStage(pair, output, ramp, load, {}), ramp, output) -
                                  stepDelay);
            EXPECT_LT(gap, 0.35 * previous) << slew;
            EXPECT_LT(gap, 0.5 * slew) << slew;
            previous = gap;
        }
    }
}

TEST(StageLimits, SlowFarBranchIsolatesC2)
{
    auto pair = test::inverterPair();
    Pwl input = rampInput(10 * ps, Edge::Rise, vdd, Thresholds{});
    double alone = delayOf(solveStage(pair, Edge::Fall, input, {0.5 * fF, 0.0, 0.0}, {}), input,
                           Edge::Fall);

    // R C2 of 50 gate delays, with R large enough that its current stays small against the device
    double r = 100e3;
    double c2 = 50.0 * alone / r;
    StageResponse pi = solveStage(pair, Edge::Fall, input, {0.5 * fF, r, c2}, {});
    EXPECT_NEAR(delayOf(pi, input, Edge::Fall), alone, 0.02 * alone);
    double lumped = delayOf(solveStage(pair, Edge::Fall, input, {0.5 * fF + c2, 0.0, 0.0}, {}),
                            input, Edge::Fall);
    EXPECT_GT(lumped, 1.5 * alone);
}

TEST(StageMirror, ExchangedEqualDevicesGiveEqualEdges)
{
    auto pair = test::inverterPair();
    pair.pullUpKind.law = pair.pullDownKind.law;
    pair.pullUp = pair.pullDown;
    PiLoad load{2 * fF, 2e3, 20 * fF};
    Pwl rise = rampInput(50 * ps, Edge::Rise, vdd, Thresholds{});
    Pwl fall = rampInput(50 * ps, Edge::Fall, vdd, Thresholds{});
    ArcTiming falling = measureArc(rise, Edge::Rise, solveStage(pair, Edge::Fall, rise, load, {}),
                                   Edge::Fall, vdd, Thresholds{});
    ArcTiming rising = measureArc(fall, Edge::Fall, solveStage(pair, Edge::Rise, fall, load, {}),
                                  Edge::Rise, vdd, Thresholds{});
    EXPECT_NEAR(rising.delayDriving, falling.delayDriving, 1e-6 * falling.delayDriving);
    EXPECT_NEAR(rising.delayFar, falling.delayFar, 1e-6 * falling.delayFar);
    EXPECT_NEAR(rising.slewFar, falling.slewFar, 1e-6 * falling.slewFar);
}

TEST(StageFactors, EachFactorMovesTheDelayItsWay)
{
    auto pair = test::inverterPair();
    Pwl input = rampInput(30 * ps, Edge::Rise, vdd, Thresholds{});
    PiLoad load{2 * fF, 0.0, 0.0};
    auto delay = [&](const Factors& f) {
        return delayOf(solveStage(pair, Edge::Fall, input, load, f), input, Edge::Fall);
    };
    double bare = delay({});
    EXPECT_LT(delay({1.25, 1.0, 1.0, 0.0}), bare);
    EXPECT_GT(delay({0.8, 1.0, 1.0, 0.0}), bare);
    EXPECT_GT(delay({1.0, 1.0, 2.0, 0.0}), bare);
    EXPECT_GT(delay({1.0, 2.0, 1.0, 0.0}), bare);
    EXPECT_GT(delay({1.0, 1.0, 1.0, 0.05}), bare);
    EXPECT_LT(delay({1.0, 1.0, 1.0, -0.05}), bare);
}

TEST(StageErrors, BadInputsFail)
{
    auto pair = test::inverterPair();
    Pwl rise = rampInput(10 * ps, Edge::Rise, vdd, Thresholds{});
    PiLoad load{2 * fF, 0.0, 0.0};
    // A falling output needs a rising input
    EXPECT_THROW(solveStage(pair, Edge::Rise, rise, load, {}), Error);
    EXPECT_THROW(solveStage(pair, Edge::Fall, Pwl{}, load, {}), Error);
    EXPECT_THROW(solveStage(pair, Edge::Fall, Pwl{{1 * ps, 0.0}, {0.0, vdd}}, load, {}), Error);
    EXPECT_THROW(solveStage(pair, Edge::Fall, rise, {2 * fF, -1.0, 1 * fF}, {}), Error);
    EXPECT_THROW(solveStage(pair, Edge::Fall, rise, {std::nan(""), 0.0, 0.0}, {}), Error);
    EXPECT_THROW(solveStage(pair, Edge::Fall, rise, load, {0.0, 1.0, 1.0, 0.0}), Error);
    auto bare = pair;
    bare.outputCapacitance = bare.millerCapacitance = 0.0;
    EXPECT_THROW(solveStage(bare, Edge::Fall, rise, {0.0, 0.0, 0.0}, {}), Error);
    bare = pair;
    bare.vdd = 0.0;
    EXPECT_THROW(solveStage(bare, Edge::Fall, rise, load, {}), Error);
    // An input that stops below the opening device's threshold never switches the stage
    EXPECT_THROW(solveStage(pair, Edge::Fall, Pwl{{0.0, 1e-11}, {0.0, 0.3}}, load, {}), Error);
    EXPECT_THROW(integrateStage(pair, Edge::Fall, rise, load, {}, 0.0, 1e-9), Error);
}
