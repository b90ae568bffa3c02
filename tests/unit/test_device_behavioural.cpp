#include "core/corner.h"
#include "device/extract.h"
#include "device/fit.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <algorithm>

using namespace ec;
using namespace ec::device;

namespace {

CurrentLaw knownLaw()
{
    CurrentLaw truth;
    truth.vth = 0.42;
    truth.b = 4e-5;
    truth.n = 1.45;
    truth.k = 0.3;
    truth.m = 0.5;
    truth.kappa = 0.05;
    truth.lambda = 0.06;
    truth.dw = 0.03e-6;
    truth.dl = 0.015e-6;
    truth.sigma = 0.05;
    truth.vthLength = 0.03;
    truth.sigmaLength = 0.02;
    truth.lambdaLength = 0.01;
    truth.nLength = 0.08;
    truth.theta = 0.5;
    truth.shape = 1.9;
    truth.moderateWidth = 0.08;
    return truth;
}

}  // namespace

// A B-source device with a known law goes through the I-V deck, ngspice and the fitter, and the
// fitter must hand the law back.
TEST(DeviceExtraction, RecoversLawOfBehaviouralDevice)
{
    CurrentLaw truth = knownLaw();
    const Corner& corner = defaultCorner();
    BiasGrid grid;
    grid.count = 34;
    grid.step = 0.04;

    std::vector<Geometry> geometries;
    std::vector<spice::Deck> decks;
    for (double length : sweepLengths())
        for (double width : trainingWidths()) {
            Geometry geometry{width, length, 1};
            std::string device = behaviouralSource(truth, geometry, "device", "d", "s", "v(g,s)", "v(d,s)");
            decks.push_back(ivDeck("behavioural_" + std::to_string(decks.size()), corner, Type::Nmos, device, grid));
            geometries.push_back(geometry);
        }
    spice::RunnerOptions options;
    options.workers = 4;
    std::vector<spice::DeckResult> results = spice::Runner(options).run(decks);

    std::vector<IvPoint> points;
    for (size_t i = 0; i < results.size(); ++i) {
        ASSERT_TRUE(results[i].ok) << results[i].error;
        std::vector<double> currents = ivCurrents(results[i], grid);
        std::vector<IvPoint> some = trainingPoints(geometries[i], currents, grid, corner.vdd);
        points.insert(points.end(), some.begin(), some.end());
    }
    LawFit fit = fitLaw(points, corner.vdd);
    EXPECT_LT(fit.worstRatio, 0.01);
    EXPECT_NEAR(fit.law.vth, truth.vth, 1e-3);
    EXPECT_NEAR(fit.law.n, truth.n, 1e-2);
    EXPECT_NEAR(fit.law.sigma, truth.sigma, 1e-3);
    EXPECT_NEAR(fit.law.vthLength, truth.vthLength, 1e-3);
    EXPECT_NEAR(fit.law.sigmaLength, truth.sigmaLength, 1e-3);
    EXPECT_NEAR(fit.law.dw, truth.dw, 1e-9);
    EXPECT_NEAR(fit.law.dl, truth.dl, 1e-9);
}

// Two instances side by side in one deck, each on nodes of its own tag, carry the sum of their
// own currents at every point of the sweep, subthreshold included. The second has every stack term,
// so its shielded drain voltage and the ceiling's share get nodes of their own.
TEST(BehaviouralSource, TwoInstancesFollowTheLaw)
{
    CurrentLaw law = knownLaw();
    law.sigmaDrain = -0.01;
    law.vthWidth = 0.01;
    law.thetaLateral = 0.4;
    law.thetaLateralLength = -0.3;
    CurrentLaw stack = law;
    stack.n = 2.3;
    stack.series = 1.4;
    stack.seriesLength = 0.2;
    stack.seriesWidth = -0.1;
    stack.ceilingInverse = 5.0;
    stack.ceilingLength = 0.3;
    stack.ceilingSlope = 0.1;
    stack.ceilingSharpness = 1.6;
    stack.shield = 1.3;
    Geometry narrow{0.55e-6, 0.13e-6, 1};
    Geometry wide{1.12e-6, 0.26e-6, 1};
    std::string device = behaviouralSource(law, narrow, "first", "d", "s", "v(g,s)", "v(d,s)") + "\n" +
                         behaviouralSource(stack, wide, "second", "d", "s", "v(g,s)", "v(d,s)");
    EXPECT_NE(device.find("first_eff"), std::string::npos);
    EXPECT_NE(device.find("second_eff"), std::string::npos);
    EXPECT_EQ(device.find("first_share"), std::string::npos);
    EXPECT_NE(device.find("second_share"), std::string::npos);
    EXPECT_NE(device.find("second_vc"), std::string::npos);

    const Corner& corner = defaultCorner();
    BiasGrid grid;
    grid.count = 34;
    grid.step = 0.04;
    spice::RunnerOptions options;
    options.workers = 1;
    spice::DeckResult result = spice::Runner(options).runOne(ivDeck("behavioural_pair", corner, Type::Nmos, device, grid));
    ASSERT_TRUE(result.ok) << result.error;
    std::vector<double> currents = ivCurrents(result, grid);

    auto own = [&](double vgs, double vds) { return law.current(narrow, vgs, vds) + stack.current(wide, vgs, vds); };
    double ion = own(corner.vdd, corner.vdd);
    double worst = 0.0;
    for (int gate = 0; gate < grid.count; ++gate)
        for (int drain = 0; drain < grid.count; ++drain) {
            double vgs = grid.voltage(gate);
            double vds = grid.voltage(drain);
            worst = std::max(worst, boundRatio(currents[grid.index(gate, drain)], own(vgs, vds), ion));
        }
    EXPECT_LT(worst, 1e-3);
}

// The floor on Veff stays far below the smallest Veff of a sweep, at Vgs = 0 and the highest
// threshold, so it changes no current of the law.
TEST(BehaviouralSource, FloorBelowEveryVeffOfTheSweep)
{
    CurrentLaw law = knownLaw();
    for (double length : sweepLengths())
        for (double width : trainingWidths()) {
            Geometry geometry{width, length, 1};
            double highest = law.threshold(geometry, 0.0);
            for (double vds = 0.0; vds < 1.33; vds += 0.01)
                highest = std::max(highest, law.threshold(geometry, vds));
            EXPECT_GT(law.effectiveOverdrive(-highest), 1e3 * kBehaviouralFloor);
        }
}
