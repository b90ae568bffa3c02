#include "core/corner.h"
#include "device/extract.h"
#include "device/fit.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

using namespace ec;
using namespace ec::device;

// A B-source device with a known law goes through the I-V deck, ngspice and the fitter, and the
// fitter must hand the law back.
TEST(DeviceExtraction, RecoversLawOfBehaviouralDevice)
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

    const Corner& corner = defaultCorner();
    BiasGrid grid;
    grid.count = 34;
    grid.step = 0.04;

    std::vector<Geometry> geometries;
    std::vector<spice::Deck> decks;
    for (double length : sweepLengths())
        for (double width : trainingWidths()) {
            Geometry geometry{width, length, 1};
            std::string device = "bdevice d s i=" + behaviouralExpression(truth, geometry, "v(g,s)", "v(d,s)");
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
