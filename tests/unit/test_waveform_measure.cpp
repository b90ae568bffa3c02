#include "core/error.h"
#include "timing/waveform.h"

#include <gtest/gtest.h>

using namespace ec;
using namespace ec::timing;

namespace {

constexpr double ps = 1e-12;

}  // namespace

TEST(Pwl, AtInterpolatesAndHolds)
{
    Pwl w{{0.0, 10 * ps, 30 * ps}, {0.0, 1.0, 0.5}};
    EXPECT_DOUBLE_EQ(w.at(-5 * ps), 0.0);
    EXPECT_DOUBLE_EQ(w.at(5 * ps), 0.5);
    EXPECT_DOUBLE_EQ(w.at(20 * ps), 0.75);
    EXPECT_DOUBLE_EQ(w.at(40 * ps), 0.5);
    EXPECT_THROW(Pwl{}.at(0.0), Error);
}

TEST(Pwl, CrossingBothDirections)
{
    Pwl w{{0.0, 10 * ps, 30 * ps, 40 * ps}, {0.0, 1.2, 1.2, 0.0}};
    EXPECT_NEAR(w.crossing(0.6, Edge::Rise), 5 * ps, 1e-18);
    EXPECT_NEAR(w.crossing(0.3, Edge::Fall), 37.5 * ps, 1e-18);

    // First crossing in the asked direction, not the first touch of the level
    Pwl dip{{0.0, 10 * ps, 20 * ps}, {1.2, 0.0, 1.2}};
    EXPECT_NEAR(dip.crossing(0.6, Edge::Rise), 15 * ps, 1e-18);
    EXPECT_NEAR(dip.crossing(0.6, Edge::Fall), 5 * ps, 1e-18);
}

TEST(Pwl, NeverCrossingIsAnError)
{
    Pwl low{{0.0, 10 * ps}, {0.0, 0.5}};
    EXPECT_THROW(low.crossing(0.6, Edge::Rise), Error);
    EXPECT_THROW(low.crossing(0.3, Edge::Fall), Error);
    // Starting on the level is not a crossing
    Pwl flat{{0.0, 10 * ps}, {0.6, 0.6}};
    EXPECT_THROW(flat.crossing(0.6, Edge::Rise), Error);
    EXPECT_THROW(Pwl{}.crossing(0.6, Edge::Rise), Error);
}

TEST(RampInput, SpansFullSwingFromSlew)
{
    Thresholds th;
    Pwl rise = rampInput(10 * ps, Edge::Rise, 1.2, th, 2 * ps);
    ASSERT_EQ(rise.t.size(), 2u);
    EXPECT_DOUBLE_EQ(rise.t[0], 2 * ps);
    EXPECT_NEAR(rise.t[1] - rise.t[0], 10 * ps / 0.6, 1e-20);
    EXPECT_DOUBLE_EQ(rise.v[0], 0.0);
    EXPECT_DOUBLE_EQ(rise.v[1], 1.2);

    // Fall uses its own thresholds (10-90% here)
    th.slewLowerFall = 0.1;
    th.slewUpperFall = 0.9;
    Pwl fall = rampInput(8 * ps, Edge::Fall, 1.2, th);
    EXPECT_NEAR(fall.t[1] - fall.t[0], 10 * ps, 1e-20);
    EXPECT_DOUBLE_EQ(fall.v[0], 1.2);
    EXPECT_DOUBLE_EQ(fall.v[1], 0.0);

    // A Liberty slew of 10 ps with derate 0.5 is 5 ps between 20% and 80%
    Thresholds derated;
    derated.slewDerate = 0.5;
    Pwl half = rampInput(10 * ps, Edge::Rise, 1.2, derated);
    EXPECT_NEAR(half.t[1] - half.t[0], 5 * ps / 0.6, 1e-20);

    Pwl step = rampInput(0.0, Edge::Rise, 1.2, th, 3 * ps);
    ASSERT_EQ(step.t.size(), 1u);
    EXPECT_DOUBLE_EQ(step.t[0], 3 * ps);
    EXPECT_DOUBLE_EQ(step.v[0], 1.2);
}

TEST(RampInput, RejectsBadArguments)
{
    Thresholds th;
    EXPECT_THROW(rampInput(-1 * ps, Edge::Rise, 1.2, th), Error);
    EXPECT_THROW(rampInput(10 * ps, Edge::Rise, 0.0, th), Error);
    Thresholds swapped;
    swapped.slewLowerRise = 0.8;
    swapped.slewUpperRise = 0.2;
    EXPECT_THROW(rampInput(10 * ps, Edge::Rise, 1.2, swapped), Error);
    Thresholds noDerate;
    noDerate.slewDerate = 0.0;
    EXPECT_THROW(rampInput(10 * ps, Edge::Rise, 1.2, noDerate), Error);
}

TEST(MeasureArc, HandMadeFallingOutput)
{
    Thresholds th;
    Pwl input{{0.0, 10 * ps}, {0.0, 1.2}};  // 50% at 5 ps
    StageResponse response;
    response.driving = Pwl{{0.0, 10 * ps, 30 * ps}, {1.2, 1.2, 0.0}};
    response.far = Pwl{{0.0, 20 * ps, 60 * ps}, {1.2, 1.2, 0.0}};
    ArcTiming timing = measureArc(input, Edge::Rise, response, Edge::Fall, 1.2, th);
    EXPECT_NEAR(timing.delayDriving, 15 * ps, 1e-18);  // 50% at 20 ps
    EXPECT_NEAR(timing.slewDriving, 12 * ps, 1e-18);   // 80% at 14, 20% at 26
    EXPECT_NEAR(timing.delayFar, 35 * ps, 1e-18);
    EXPECT_NEAR(timing.slewFar, 24 * ps, 1e-18);

    // Unequal thresholds in both orders, and a derate
    th.inputRise = 0.25;   // input at 2.5 ps
    th.outputFall = 0.75;  // driving point at 15 ps
    th.slewDerate = 0.5;
    timing = measureArc(input, Edge::Rise, response, Edge::Fall, 1.2, th);
    EXPECT_NEAR(timing.delayDriving, 12.5 * ps, 1e-18);
    EXPECT_NEAR(timing.slewDriving, 24 * ps, 1e-18);
    th.inputRise = 0.75;   // input at 7.5 ps
    th.outputFall = 0.25;  // driving point at 25 ps
    timing = measureArc(input, Edge::Rise, response, Edge::Fall, 1.2, th);
    EXPECT_NEAR(timing.delayDriving, 17.5 * ps, 1e-18);
}

TEST(MeasureArc, HandMadeRisingOutputUsesRiseThresholds)
{
    Thresholds th;
    th.inputFall = 0.4;      // input at 6 ps
    th.outputRise = 0.6;     // driving point at 22 ps
    th.slewLowerRise = 0.1;  // 12 ps
    th.slewUpperRise = 0.9;  // 28 ps
    th.inputRise = th.outputFall = 0.5;
    Pwl input{{0.0, 10 * ps}, {1.2, 0.0}};
    StageResponse response;
    response.driving = Pwl{{0.0, 10 * ps, 30 * ps}, {0.0, 0.0, 1.2}};
    response.far = response.driving;
    ArcTiming timing = measureArc(input, Edge::Fall, response, Edge::Rise, 1.2, th);
    EXPECT_NEAR(timing.delayDriving, 16 * ps, 1e-18);
    EXPECT_NEAR(timing.slewDriving, 16 * ps, 1e-18);
}

TEST(MeasureArc, StepInputAndBadWaveforms)
{
    Thresholds th;
    StageResponse response;
    response.driving = Pwl{{0.0, 10 * ps, 30 * ps}, {1.2, 1.2, 0.0}};
    response.far = response.driving;
    Pwl step{{4 * ps}, {1.2}};
    ArcTiming timing = measureArc(step, Edge::Rise, response, Edge::Fall, 1.2, th);
    EXPECT_NEAR(timing.delayDriving, 16 * ps, 1e-18);

    Pwl input{{0.0, 10 * ps}, {0.0, 1.2}};
    StageResponse stuck;
    stuck.driving = Pwl{{0.0, 30 * ps}, {1.2, 0.7}};
    stuck.far = response.far;
    EXPECT_THROW(measureArc(input, Edge::Rise, stuck, Edge::Fall, 1.2, th), Error);
    EXPECT_THROW(measureArc(Pwl{}, Edge::Rise, response, Edge::Fall, 1.2, th), Error);
    Pwl backwards{{10 * ps, 0.0}, {0.0, 1.2}};
    EXPECT_THROW(measureArc(backwards, Edge::Rise, response, Edge::Fall, 1.2, th), Error);
    EXPECT_THROW(measureArc(input, Edge::Rise, response, Edge::Fall, 0.0, th), Error);
}
