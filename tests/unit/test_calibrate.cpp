#include "core/error.h"
#include "timing/calibrate.h"
#include "timing/characterise.h"

#include <gtest/gtest.h>

#include <cmath>

#include <algorithm>

using namespace ec::timing;

namespace {

ArcTiming syntheticArc(const Factors& f, const ArcPoint& p)
{
    double load = p.load.c1 + p.load.c2 + 2e-15 * f.kout;
    ArcTiming t;
    t.delayDriving = 0.35 * p.slew * (1.0 + 4.0 * f.dvth) + 3e3 * load / f.kdrive - 4e-12 * f.km + 10e-12;
    t.slewDriving = 0.2 * p.slew + 6e3 * load / f.kdrive + 3e-12 * f.km;
    t.delayFar = t.delayDriving + 0.69 * p.load.r * p.load.c2;
    t.slewFar = t.slewDriving + 2.2 * p.load.r * p.load.c2;
    return t;
}

std::vector<ArcMeasurement> measure(const std::vector<ArcPoint>& points, const Factors& truth)
{
    std::vector<ArcMeasurement> measured;
    for (const ArcPoint& p : points) {
        ArcTiming t = syntheticArc(truth, p);
        ArcMeasurement m{t.delayDriving, t.slewDriving, p.load.r > 0, t.delayFar, t.slewFar};
        measured.push_back(m);
    }
    return measured;
}

}  // namespace

TEST(Calibrate, RecoversKnownFactors)
{
    auto points = trainingPoints(1.0, 11u);
    Factors truth{1.1, 1.3, 0.8, 0.012};
    CalibrationFit fit = fitFactors(syntheticArc, points, measure(points, truth));
    EXPECT_NEAR(fit.factors.kdrive, truth.kdrive, 1e-3);
    EXPECT_NEAR(fit.factors.km, truth.km, 1e-2);
    EXPECT_NEAR(fit.factors.kout, truth.kout, 1e-2);
    EXPECT_NEAR(fit.factors.dvth, truth.dvth, 1e-4);
    EXPECT_TRUE(fit.onBound.empty());
    EXPECT_LT(fit.worstError, 1e-3);
}

TEST(Calibrate, DriveBeyondBoundEndsOnIt)
{
    auto points = trainingPoints(1.0, 11u);
    Factors truth{1.6, 1.0, 1.0, 0.0};
    CalibrationFit fit = fitFactors(syntheticArc, points, measure(points, truth));
    EXPECT_DOUBLE_EQ(fit.factors.kdrive, 1.25);
    ASSERT_FALSE(fit.onBound.empty());
    EXPECT_NE(std::find(fit.onBound.begin(), fit.onBound.end(), "kdrive"), fit.onBound.end());
}

TEST(Calibrate, BoundDetectionJustInsideAndPast)
{
    FactorBounds bounds;
    EXPECT_TRUE(factorsOnBound({1.0, 1.0, 1.0, 0.0}, bounds).empty());
    EXPECT_EQ(factorsOnBound({1.25, 1.0, 1.0, 0.0}, bounds), std::vector<std::string>{"kdrive"});
    EXPECT_TRUE(factorsOnBound({1.2499, 1.0, 1.0, 0.0}, bounds).empty());
    EXPECT_EQ(factorsOnBound({0.8, 1.0, 1.0, 0.0}, bounds), std::vector<std::string>{"kdrive"});
    EXPECT_TRUE(factorsOnBound({0.8001, 1.0, 1.0, 0.0}, bounds).empty());
    EXPECT_EQ(factorsOnBound({1.0, 2.0, 0.5, 0.0}, bounds), (std::vector<std::string>{"km", "kout"}));
    EXPECT_EQ(factorsOnBound({1.0, 1.0, 1.0, -0.05}, bounds), std::vector<std::string>{"dvth"});
    EXPECT_TRUE(factorsOnBound({1.0, 1.0, 1.0, 0.0499}, bounds).empty());
}

// The lumped grid stays a tenth of the log range inside the ends, which the unseen points take.
TEST(Calibrate, TrainingPointsStayInsideTheRangeAndRepeat)
{
    auto first = trainingPoints(1.0, 7u);
    auto second = trainingPoints(1.0, 7u);
    ASSERT_EQ(first.size(), 29u);
    for (size_t i = 0; i < first.size(); ++i) {
        EXPECT_EQ(first[i].slew, second[i].slew);
        EXPECT_EQ(first[i].load.c2, second[i].load.c2);
    }
    EXPECT_NEAR(first.front().slew, kMinSlew * std::pow(kMaxSlew / kMinSlew, 0.1), 1e-18);
    EXPECT_NEAR(first.front().load.c1, kMinLoad * std::pow(kMaxLoad / kMinLoad, 0.1), 1e-21);
    EXPECT_NEAR(first[15].slew, kMaxSlew * std::pow(kMinSlew / kMaxSlew, 0.1), 1e-15);
    EXPECT_NEAR(first[15].load.c1, kMaxLoad * std::pow(kMinLoad / kMaxLoad, 0.1), 1e-20);
    for (size_t i = 16; i < 24; ++i) {
        EXPECT_GT(first[i].load.r, 0.0);
        EXPECT_GE(first[i].slew, kMinSlew);
        EXPECT_LE(first[i].slew, kMaxSlew);
    }
    for (size_t i = 24; i < 28; ++i)
        EXPECT_TRUE(inBand(first[i], 1.0)) << i;
    const ArcPoint& shielded = first.back();
    EXPECT_EQ(shielded.slew, 40e-12);
    EXPECT_LT(shielded.load.c1, 2e-15);
    EXPECT_GT(shielded.load.r, 3e3);
    EXPECT_GT(shielded.load.c2, 200e-15);
}

TEST(Calibrate, RejectsMismatchedMeasurements)
{
    auto points = trainingPoints(1.0, 11u);
    std::vector<ArcMeasurement> measured(3);
    EXPECT_THROW(fitFactors(syntheticArc, points, measured), ec::Error);
}

// The state with the larger delay has the smaller slew, so each figure must come from its own state.
TEST(SlowestTiming, LargestOfEachFigureInBothOrders)
{
    ArcTiming fast{10e-12, 30e-12, 14e-12, 21e-12};
    ArcTiming slow{12e-12, 20e-12, 13e-12, 25e-12};
    for (const std::vector<ArcTiming>& states : {std::vector<ArcTiming>{fast, slow}, std::vector<ArcTiming>{slow, fast}}) {
        ArcTiming worst = slowestTiming(states);
        EXPECT_EQ(worst.delayDriving, 12e-12);
        EXPECT_EQ(worst.slewDriving, 30e-12);
        EXPECT_EQ(worst.delayFar, 14e-12);
        EXPECT_EQ(worst.slewFar, 25e-12);
    }
    EXPECT_EQ(slowestTiming({fast}).delayDriving, 10e-12);
    EXPECT_EQ(slowestTiming({fast}).slewDriving, 30e-12);
    EXPECT_THROW(slowestTiming({}), ec::Error);
}

TEST(CalibrationBound, LinesOfOneCellOnly)
{
    std::map<std::string, CalibrationRow> rows;
    rows["cell_a/A:Y/B=0/fall"] = {"cell_a/A:Y/B=0/fall", {1.0, 0.5, 1.2, 0.001}, {"km"}, 7.5};
    rows["cell_a/A:Y/B=0/rise"] = {"cell_a/A:Y/B=0/rise", {1.0, 1.1, 1.2, 0.001}, {}, 1.5};
    rows["cell_ab/A:Y/-/fall"] = {"cell_ab/A:Y/-/fall", {1.25, 1.0, 1.0, 0.0}, {"kdrive"}, 3.0};
    std::vector<std::string> lines = boundLines(rows, "cell_a");
    ASSERT_EQ(lines.size(), 1u);
    EXPECT_EQ(lines[0].rfind("calibration of cell_a/A:Y/B=0/fall ended with km on a bound", 0), 0u) << lines[0];
    EXPECT_EQ(boundLines(rows, "cell_ab").size(), 1u);
    EXPECT_TRUE(boundLines(rows, "cell_b").empty());
}

TEST(CalibrationBound, PendingNamesTheTransitionAtItsCorner)
{
    std::vector<ec::report::PendingRow> pending = {
        {"extractcalc:liberty:cell_a/c1/present", "km on its bound at cell_a/A:Y/B=0/fall", 1},
        {"extractcalc:liberty:cell_b/*/present", "not built yet", 2},
    };
    EXPECT_TRUE(pendingNames(pending, "cell_a", "c1", "cell_a/A:Y/B=0/fall"));
    EXPECT_FALSE(pendingNames(pending, "cell_a", "c2", "cell_a/A:Y/B=0/fall"));
    EXPECT_FALSE(pendingNames(pending, "cell_a", "c1", "cell_a/A:Y/B=0/rise"));
    EXPECT_FALSE(pendingNames(pending, "cell_b", "c1", "cell_b/A:Y/-/fall"));
}

// Only a row of the cell at that corner whose reason starts with "signoff arcs:" keeps it out.
TEST(SignoffMiss, RowOfTheCellAtItsCorner)
{
    std::vector<ec::report::PendingRow> pending = {
        {"extractcalc:liberty:cell_a/c1/present", "unseen gate cell_a/A:Y/-/rise p02 +6%", 4},
        {"extractcalc:liberty:cell_a/c2/present", "signoff arcs: slew/A-Y/rise/between -5.1%", 7},
        {"extractcalc:liberty:cell_b/c2/present", "the cell misses; signoff arcs: later in the text", 9},
    };
    EXPECT_EQ(signoffMiss(pending, "cell_a", "c1"), "");
    EXPECT_EQ(signoffMiss(pending, "cell_a", "c2"), "listed in signoff/pending line 7: signoff arcs: slew/A-Y/rise/between -5.1%");
    EXPECT_EQ(signoffMiss(pending, "cell_b", "c2"), "");
    EXPECT_EQ(signoffMiss(pending, "cell_c", "c2"), "");
}

TEST(TransitionKeys, SideStatesWithCommasStayWhole)
{
    EXPECT_EQ(splitTransitionKeys("sg13g2_inv_1/A:Y/-/fall"), std::vector<std::string>{"sg13g2_inv_1/A:Y/-/fall"});
    std::vector<std::string> both = {"sg13g2_a21oi_1/A1:Y/A2=1,B1=0/rise", "sg13g2_nor3_1/C:Y/A=0,B=0/fall"};
    EXPECT_EQ(splitTransitionKeys(both[0] + "," + both[1]), both);
    EXPECT_EQ(splitTransitionKeys(both[1] + "," + both[0]), (std::vector<std::string>{both[1], both[0]}));
    EXPECT_THROW(splitTransitionKeys("B1=0/rise"), ec::Error);
    EXPECT_THROW(splitTransitionKeys(""), ec::Error);
}
