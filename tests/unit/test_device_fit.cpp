#include "core/corner.h"
#include "core/error.h"
#include "core/text.h"
#include "device/extract.h"
#include "device/fit.h"
#include "report/unmet.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace ec;
using namespace ec::device;

namespace {

// Every term of the law away from zero
CurrentLaw syntheticLaw()
{
    CurrentLaw law;
    law.vth = 0.45;
    law.b = 3e-5;
    law.n = 1.5;
    law.k = 0.35;
    law.m = 0.55;
    law.kappa = 0.1;
    law.lambda = 0.08;
    law.dw = 0.02e-6;
    law.dl = 0.01e-6;
    law.sigma = 0.06;
    law.vthLength = 0.04;
    law.sigmaLength = 0.03;
    law.lambdaLength = 0.02;
    law.nLength = 0.1;
    law.theta = 0.4;
    law.thetaLateral = 0.3;
    law.thetaLateralLength = -0.2;
    law.shape = 2.2;
    law.moderateWidth = 0.07;
    law.vthWidth = 0.015;
    law.sigmaWidth = 0.005;
    law.sigmaDrain = -0.01;
    law.dwLength = -0.01e-6;
    return law;
}

// The same with every stack term in use, at the size that the fits of the two- and three-high
// stacks give them
CurrentLaw syntheticStackLaw()
{
    CurrentLaw law = syntheticLaw();
    law.n = 2.4;
    law.theta = 0.2;
    law.series = 1.6;
    law.seriesLength = 0.2;
    law.seriesWidth = -0.05;
    law.ceilingInverse = 3.0;
    law.ceilingLength = 0.3;
    law.ceilingSlope = 0.05;
    law.ceilingSharpness = 1.5;
    law.shield = 1.2;
    return law;
}

std::vector<IvPoint> syntheticPoints(const CurrentLaw& truth, double step)
{
    std::vector<IvPoint> points;
    for (double length : sweepLengths())
        for (double width : trainingWidths()) {
            Geometry geometry{width, length, 1};
            double ion = truth.current(geometry, 1.2, 1.2);
            for (double vgs = 0.0; vgs < 1.33; vgs += step)
                for (double vds = 0.0; vds < 1.33; vds += step)
                    points.push_back({geometry, vgs, vds, truth.current(geometry, vgs, vds), ion});
        }
    return points;
}

}  // namespace

TEST(DevicePlaybackBound, LocalShareJustPastTheLimit)
{
    double real = 100e-6;
    double ion = 200e-6;
    EXPECT_GT(boundRatio(real * 1.0301, real, ion), 1.0);
    EXPECT_LT(boundRatio(real * 1.0299, real, ion), 1.0);
    EXPECT_GT(boundRatio(real * 0.9699, real, ion), 1.0);
    EXPECT_LT(boundRatio(real * 0.9701, real, ion), 1.0);
}

TEST(DevicePlaybackBound, IonShareBothWays)
{
    double ion = 500e-6;
    double real = 1e-6;   // 3% of it is far below 0.2% of Ion
    EXPECT_LT(boundRatio(real + 0.00199 * ion, real, ion), 1.0);
    EXPECT_GT(boundRatio(real + 0.00201 * ion, real, ion), 1.0);
    EXPECT_LT(boundRatio(real - 0.00199 * ion, real, ion), 1.0);
    EXPECT_GT(boundRatio(real - 0.00201 * ion, real, ion), 1.0);
}

TEST(DevicePlaybackBound, WorstErrorInBothOrders)
{
    PointError small{0.4, 1.2, "small"};
    PointError large{1.3, 3.9, "large"};
    EXPECT_EQ(worstError({small, large}).where, "large");
    EXPECT_EQ(worstError({large, small}).where, "large");
    EXPECT_THROW(worstError({}), Error);
}

TEST(DeviceBiasGrid, SeededQuarterInEveryGateRow)
{
    BiasGrid grid = biasGrid(defaultCorner());
    EXPECT_EQ(grid.count, 67);
    std::vector<bool> first = heldOutBias(grid);
    EXPECT_EQ(first, heldOutBias(grid));
    for (int gate = 0; gate < grid.count; ++gate) {
        int held = 0;
        for (int drain = 0; drain < grid.count; ++drain)
            held += first[grid.index(gate, drain)] ? 1 : 0;
        EXPECT_EQ(held, 17) << "row " << gate;
    }
}

TEST(DeviceBiasGrid, FitTakesEverySecondStepAndEveryLowDrainStep)
{
    BiasGrid grid = biasGrid(defaultCorner());
    std::vector<bool> held = heldOutBias(grid);
    std::vector<bool> fitted = fittedBias(grid);
    ASSERT_EQ(fitted.size(), held.size());
    int fittedCount = 0;
    for (int gate = 0; gate < grid.count; ++gate)
        for (int drain = 0; drain < grid.count; ++drain) {
            int i = grid.index(gate, drain);
            fittedCount += fitted[i] ? 1 : 0;
            if (held[i] || gate % 2 == 1) {
                EXPECT_FALSE(fitted[i]) << gate << " " << drain;
                continue;
            }
            // 0.18 V lies just below kDenseDrain and 0.22 V just above it
            if (drain == 9)
                EXPECT_TRUE(fitted[i]) << gate;
            if (drain == 11)
                EXPECT_FALSE(fitted[i]) << gate;
            if (drain == 10 || drain == 12)
                EXPECT_TRUE(fitted[i]) << gate;
        }
    EXPECT_GT(fittedCount, grid.size() / 5);
    EXPECT_LT(fittedCount, grid.size() / 3);
}

TEST(DeviceLaw, ContinuousAcrossModerateInversionAndSaturation)
{
    CurrentLaw law;
    law.sigma = 0.05;
    law.theta = 0.3;
    law.shape = 2.0;
    Geometry geometry{0.74e-6, 0.13e-6, 1};
    double previous = law.current(geometry, 0.0, 0.6);
    for (double vgs = 0.001; vgs < 1.32; vgs += 0.001) {
        double current = law.current(geometry, vgs, 0.6);
        EXPECT_GT(current, previous);
        EXPECT_LT(current / previous, 1.05) << vgs;
        previous = current;
    }
}

TEST(DeviceLaw, WidthTermsVanishAtReferenceFinger)
{
    CurrentLaw law;
    law.vthWidth = 0.02;
    law.sigmaWidth = 0.01;
    Geometry reference{kReferenceWidth, 0.13e-6, 1};
    EXPECT_DOUBLE_EQ(law.threshold(reference, 0.0), law.vth);
    EXPECT_DOUBLE_EQ(law.sigmaAt(reference), law.sigma);

    // half the finger width, by width and by finger count
    Geometry narrow{0.5 * kReferenceWidth, 0.13e-6, 1};
    Geometry fingered{2.0 * kReferenceWidth, 0.13e-6, 4};
    EXPECT_NEAR(law.threshold(narrow, 0.0), law.vth + 0.02, 1e-12);
    EXPECT_NEAR(law.threshold(fingered, 0.0), law.vth + 0.02, 1e-12);
    EXPECT_NEAR(law.sigmaAt(narrow), law.sigma + 0.01, 1e-12);
}

TEST(DeviceLaw, WidthLossLengthTermVanishesAtReferenceLength)
{
    CurrentLaw law;
    law.dw = 0.04e-6;
    law.dwLength = -0.02e-6;
    EXPECT_DOUBLE_EQ(law.widthLoss({0.74e-6, kReferenceLength, 1}), 0.04e-6);
    EXPECT_NEAR(law.widthLoss({0.74e-6, 2.0 * kReferenceLength, 1}), 0.03e-6, 1e-15);

    // the current follows the width loss of its own length
    Geometry longer{0.74e-6, 2.0 * kReferenceLength, 1};
    CurrentLaw plain = law;
    plain.dwLength = 0.0;
    double ratio = law.current(longer, 1.0, 0.6) / plain.current(longer, 1.0, 0.6);
    EXPECT_NEAR(ratio, (0.74 - 0.03) / (0.74 - 0.04), 1e-9);
}

TEST(DeviceLaw, QuadraticDrainTermOfThreshold)
{
    CurrentLaw law;
    law.sigma = 0.05;
    law.sigmaDrain = -0.01;
    Geometry geometry{0.74e-6, 0.13e-6, 1};
    EXPECT_NEAR(law.threshold(geometry, 1.0), law.vth - 0.05 + 0.01, 1e-12);
    EXPECT_NEAR(law.threshold(geometry, 0.5), law.vth - 0.025 + 0.0025, 1e-12);
}

// The lateral part of theta fades toward Vds = 0, where the conductance is that of a law whose theta
// lacks it. Deep in saturation the whole theta acts.
TEST(DeviceLaw, LateralTermFadesTowardZeroDrainVoltage)
{
    CurrentLaw law;
    law.theta = 1.5;
    law.thetaLateral = 0.6;
    law.thetaLateralLength = -0.4;
    Geometry longer{0.74e-6, 2.0 * kReferenceLength, 1};
    EXPECT_NEAR(law.lateralAt(longer), 0.4, 1e-12);

    CurrentLaw lowField = law;
    lowField.theta = 1.1;
    lowField.thetaLateral = 0.0;
    lowField.thetaLateralLength = 0.0;
    CurrentLaw whole = law;
    whole.thetaLateral = 0.0;
    whole.thetaLateralLength = 0.0;
    for (double vgs : {0.6, 0.9, 1.2}) {
        EXPECT_NEAR(law.current(longer, vgs, 1e-6) / lowField.current(longer, vgs, 1e-6), 1.0, 1e-5) << vgs;
        EXPECT_NEAR(law.current(longer, vgs, 20.0) / whole.current(longer, vgs, 20.0), 1.0, 1e-3) << vgs;
        EXPECT_GT(law.current(longer, vgs, 0.05), whole.current(longer, vgs, 0.05)) << vgs;
    }
}

// The saturation voltage passes through the softplus overdrive, so its slope has no step where
// the old clip at Vth + 0.1 V sat.
TEST(DeviceLaw, SaturationVoltageSmoothThroughModerateInversion)
{
    CurrentLaw law;
    law.kappa = 0.1;
    Geometry geometry{0.74e-6, 0.13e-6, 1};
    const double step = 1e-3;
    double before = law.saturationVoltage(geometry, law.vth - 0.2);
    double slope = 0.0;
    for (double vgs = law.vth - 0.2 + step; vgs < law.vth + 0.3; vgs += step) {
        double vdsat = law.saturationVoltage(geometry, vgs);
        double next = (vdsat - before) / step;
        EXPECT_GT(vdsat, before) << vgs;
        if (vgs > law.vth - 0.2 + 1.5 * step)
            EXPECT_LT(std::fabs(next - slope), 0.02) << vgs;
        slope = next;
        before = vdsat;
    }
    EXPECT_GT(law.saturationVoltage(geometry, law.vth - 0.3), 0.0);
}

// At a small Vds the series term adds its resistance, series over the scale, to that of the
// channel, and deep in saturation it is gone.
TEST(DeviceLaw, SeriesTermAddsItsResistanceAtLowDrainVoltage)
{
    CurrentLaw law;
    law.theta = 0.4;
    law.series = 0.8;
    CurrentLaw channel = law;
    channel.series = 0.0;
    Geometry geometry{0.74e-6, 0.13e-6, 1};
    double scale = law.at(geometry).scale;
    const double small = 1e-7;
    for (double vgs : {0.6, 0.9, 1.2}) {
        double resistance = small / law.current(geometry, vgs, small);
        double channelResistance = small / channel.current(geometry, vgs, small);
        EXPECT_NEAR(resistance, channelResistance + law.series / scale, 1e-5 * resistance) << vgs;
        EXPECT_NEAR(law.current(geometry, vgs, 50.0) / channel.current(geometry, vgs, 50.0), 1.0, 1e-3) << vgs;
    }
}

// Deep in saturation the ceiling takes the current to I / (1 + (c I / scale)^q)^(1/q), with c the
// ceilingInverse at the drain voltage, and at a small Vds it leaves the conductance as it was.
TEST(DeviceLaw, CeilingLimitsTheSaturationCurrent)
{
    CurrentLaw law;
    law.theta = 0.4;
    law.ceilingInverse = 4.0;
    law.ceilingSlope = 0.1;
    law.ceilingSharpness = 1.5;
    CurrentLaw open = law;
    open.ceilingInverse = 0.0;
    Geometry geometry{0.74e-6, 0.13e-6, 1};
    double scale = law.at(geometry).scale;
    const double far = 50.0;
    const double small = 1e-7;
    for (double vgs : {0.6, 0.9, 1.2}) {
        double unlimited = open.current(geometry, vgs, far);
        double ceiling = law.ceilingInverse / (1.0 + law.ceilingSlope * far);
        double expected = unlimited / std::pow(1.0 + std::pow(ceiling * unlimited / scale, 1.5), 1.0 / 1.5);
        EXPECT_NEAR(law.current(geometry, vgs, far), expected, 2e-4 * expected) << vgs;
        EXPECT_NEAR(law.current(geometry, vgs, small) / open.current(geometry, vgs, small), 1.0, 1e-5) << vgs;
    }
}

// The shield stops the drain voltage that DIBL sees at 1 / shield, and leaves a small one as it is.
TEST(DeviceLaw, ShieldStopsTheDrainVoltageOfDibl)
{
    CurrentLaw law;
    law.sigma = 0.05;
    law.shield = 2.0;
    Geometry geometry{0.74e-6, 0.13e-6, 1};
    EXPECT_NEAR(law.threshold(geometry, 1e4), law.vth - 0.05 / 2.0, 1e-6);
    EXPECT_NEAR(law.threshold(geometry, 0.01), law.vth - 0.05 * 0.01, 1e-7);
    EXPECT_NEAR(law.at(geometry).shieldedDrain(1.0), 1.0 / std::sqrt(5.0), 1e-12);
    EXPECT_EQ(law.at(geometry).shieldedDrain(0.0), 0.0);
}

TEST(DeviceFit, RecoversSyntheticLaw)
{
    CurrentLaw truth = syntheticLaw();
    LawFit fit = fitLaw(syntheticPoints(truth, 0.04), 1.2);
    EXPECT_LT(fit.worstRatio, 0.01);
    EXPECT_NEAR(fit.law.vth, truth.vth, 1e-3);
    EXPECT_NEAR(fit.law.n, truth.n, 1e-2);
    EXPECT_NEAR(fit.law.sigma, truth.sigma, 1e-3);
    EXPECT_NEAR(fit.law.vthLength, truth.vthLength, 1e-3);
    EXPECT_NEAR(fit.law.dw, truth.dw, 1e-9);
    EXPECT_NEAR(fit.law.dl, truth.dl, 1e-9);
    EXPECT_NEAR(fit.law.vthWidth, truth.vthWidth, 1e-3);
    EXPECT_NEAR(fit.law.dwLength, truth.dwLength, 1e-9);
    EXPECT_NEAR(fit.law.thetaLateral, truth.thetaLateral, 1e-2);
    EXPECT_NEAR(fit.law.thetaLateralLength, truth.thetaLateralLength, 1e-2);
}

TEST(DeviceFit, SameFitEveryRun)
{
    std::vector<IvPoint> points = syntheticPoints(syntheticLaw(), 0.08);
    LawFit first = fitLaw(points, 1.2);
    LawFit second = fitLaw(points, 1.2);
    EXPECT_EQ(lawParameters(first.law), lawParameters(second.law));
    EXPECT_EQ(first.worstRatio, second.worstRatio);
}

// A law with every stack term goes through the fitter, whose last stage must find the terms again.
TEST(DeviceFit, RecoversSyntheticStackLaw)
{
    CurrentLaw truth = syntheticStackLaw();
    LawFit fit = fitLaw(syntheticPoints(truth, 0.04), 1.2);
    EXPECT_LT(fit.worstRatio, 0.01);
    EXPECT_NEAR(fit.law.vth, truth.vth, 1e-3);
    EXPECT_NEAR(fit.law.series, truth.series, 0.02 * truth.series);
    EXPECT_NEAR(fit.law.ceilingInverse, truth.ceilingInverse, 0.02 * truth.ceilingInverse);
    EXPECT_NEAR(fit.law.ceilingSharpness, truth.ceilingSharpness, 0.02 * truth.ceilingSharpness);
    EXPECT_NEAR(fit.law.shield, truth.shield, 0.02 * truth.shield);
}

TEST(DeviceFit, ParametersRoundTrip)
{
    CurrentLaw law = syntheticStackLaw();
    Eigen::VectorXd x = lawParameters(law);
    ASSERT_EQ(x.size(), kLawParameterCount);
    Eigen::VectorXd again = lawParameters(lawFromParameters(x));
    for (int j = 0; j < kLawParameterCount; ++j)
        EXPECT_NEAR(again[j], x[j], 1e-14 * std::max(1.0, std::fabs(x[j]))) << "parameter " << j;
    EXPECT_NEAR(lawFromParameters(x).b, law.b, 1e-15 * law.b);
    EXPECT_NEAR(lawFromParameters(x).moderateWidth, law.moderateWidth, 1e-15);
}

// Central differences with a step of 1e-5 agree with the slopes to about 3e-7 of the larger of
// the slope and 1e-3 Id, so 1e-5 leaves room for rounding and fails any wrong term.
TEST(DeviceFit, SlopesMatchCentralDifferences)
{
    std::vector<Geometry> geometries = {{0.55e-6, 0.13e-6, 1}, {1.12e-6, 0.26e-6, 1}, {2.0e-6, 0.26e-6, 2}};
    for (const CurrentLaw& law : {syntheticLaw(), syntheticStackLaw()}) {
        Eigen::VectorXd x = lawParameters(law);
        for (const Geometry& geometry : geometries)
            for (double vgs : {0.0, 0.3, 0.45, 0.6, 0.9, 1.32})
                for (double vds : {0.001, 0.05, 0.2, 0.6, 1.32}) {
                    Eigen::VectorXd slopes(kLawParameterCount);
                    double id = currentSlopes(law, geometry, vgs, vds, slopes);
                    for (int j = 0; j < kLawParameterCount; ++j) {
                        double step = 1e-5 * std::max(1.0, std::fabs(x[j]));
                        Eigen::VectorXd up = x;
                        Eigen::VectorXd down = x;
                        up[j] += step;
                        down[j] -= step;
                        double difference = (lawFromParameters(up).current(geometry, vgs, vds) -
                                             lawFromParameters(down).current(geometry, vgs, vds)) / (2.0 * step);
                        EXPECT_NEAR(slopes[j], difference, 1e-5 * (std::fabs(difference) + 1e-3 * id))
                            << "parameter " << j << " vgs " << vgs << " vds " << vds << " w " << geometry.width;
                    }
                }
    }
}

TEST(DeviceFit, SlopesComeWithTheLawsOwnCurrent)
{
    CurrentLaw law = syntheticStackLaw();
    Geometry geometry{0.74e-6, 0.13e-6, 1};
    Eigen::VectorXd slopes(kLawParameterCount);
    for (double vgs : {0.1, 0.5, 1.2})
        for (double vds : {0.02, 0.4, 1.2})
            EXPECT_DOUBLE_EQ(currentSlopes(law, geometry, vgs, vds, slopes), law.current(geometry, vgs, vds));

    slopes.setConstant(1.0);
    EXPECT_EQ(currentSlopes(law, geometry, 1.2, 0.0, slopes), 0.0);
    EXPECT_TRUE(slopes.isZero(0.0));
}

TEST(DeviceFit, SlopesNeedOneEntryAParameter)
{
    CurrentLaw law = syntheticLaw();
    Geometry geometry{0.74e-6, 0.13e-6, 1};
    Eigen::VectorXd fewer(kLawParameterCount - 1);
    Eigen::VectorXd more(kLawParameterCount + 1);
    EXPECT_THROW(currentSlopes(law, geometry, 1.0, 0.5, fewer), Error);
    EXPECT_THROW(currentSlopes(law, geometry, 1.0, 0.5, more), Error);
}

TEST(DeviceFit, MinimizerSolvesLinearLeastSquares)
{
    Eigen::MatrixXd a(4, 2);
    a << 1, 0, 1, 1, 1, 2, 1, 3;
    Eigen::VectorXd b(4);
    b << 1.0, 2.9, 5.1, 7.0;
    Residuals residuals;
    residuals.count = 4;
    residuals.evaluate = [&](const Eigen::VectorXd& x, Eigen::VectorXd& out) { out = a * x - b; };
    residuals.jacobian = [&](const Eigen::VectorXd&, Eigen::MatrixXd& out) { out = a; };
    MinimizerResult result = levenbergMarquardt(residuals, Eigen::VectorXd::Zero(2));
    Eigen::VectorXd exact = a.colPivHouseholderQr().solve(b);
    EXPECT_NEAR(result.x[0], exact[0], 1e-6);
    EXPECT_NEAR(result.x[1], exact[1], 1e-6);
}

TEST(DeviceFit, MinimizerNeedsJacobian)
{
    Residuals residuals;
    residuals.count = 1;
    residuals.evaluate = [](const Eigen::VectorXd& x, Eigen::VectorXd& out) { out[0] = x[0] - 1.0; };
    EXPECT_THROW(levenbergMarquardt(residuals, Eigen::VectorXd::Zero(1)), Error);
}

// Each bound of the stack terms, just inside and just past
TEST(DeviceFit, StackTermBounds)
{
    CurrentLaw law = syntheticStackLaw();
    EXPECT_TRUE(plausibleLaw(law));
    auto with = [&](double CurrentLaw::*field, double value) {
        CurrentLaw changed = law;
        changed.*field = value;
        return plausibleLaw(changed);
    };
    EXPECT_TRUE(with(&CurrentLaw::ceilingSharpness, 0.5001));
    EXPECT_FALSE(with(&CurrentLaw::ceilingSharpness, 0.4999));
    EXPECT_TRUE(with(&CurrentLaw::ceilingSharpness, 9.999));
    EXPECT_FALSE(with(&CurrentLaw::ceilingSharpness, 10.001));
    EXPECT_TRUE(with(&CurrentLaw::ceilingSlope, -0.4999));
    EXPECT_FALSE(with(&CurrentLaw::ceilingSlope, -0.5001));
    EXPECT_TRUE(with(&CurrentLaw::shield, 19.999));
    EXPECT_FALSE(with(&CurrentLaw::shield, 20.001));
}

// A vector just past the bounds is moved just inside them, and one inside is left as it is.
TEST(DeviceFit, ProjectionMovesPastBoundsInside)
{
    Eigen::VectorXd inside = lawParameters(syntheticStackLaw());
    Eigen::VectorXd same = inside;
    projectParameters(same);
    EXPECT_EQ(same, inside);

    Eigen::VectorXd past = inside;
    past[2] = 4.001;    // n
    past[14] = -0.501;  // theta
    past[16] = -0.701;  // kappa
    past[23] = -1.2;    // square root of series
    past[26] = 0.499;   // ceiling sharpness
    past[27] = -0.501;  // ceiling slope
    EXPECT_FALSE(plausibleLaw(lawFromParameters(past)));
    projectParameters(past);
    EXPECT_TRUE(plausibleLaw(lawFromParameters(past)));
    EXPECT_NEAR(past[2], 4.0, 1e-5);
    EXPECT_NEAR(past[23], 1.2, 1e-12);
    EXPECT_NEAR(past[26], 0.5, 1e-5);

    // the shield alone past its bound, from either sign of its square root
    for (double root : {4.5, -4.5}) {
        Eigen::VectorXd shielded = inside;
        shielded[25] = root;
        EXPECT_FALSE(plausibleLaw(lawFromParameters(shielded)));
        projectParameters(shielded);
        EXPECT_TRUE(plausibleLaw(lawFromParameters(shielded)));
        EXPECT_NEAR(lawFromParameters(shielded).shield, 20.0, 1e-4) << root;
    }

    Eigen::VectorXd shorter(kLawParameterCount - 1);
    EXPECT_THROW(projectParameters(shorter), Error);
}

// With a projection onto x >= 1 the minimizer ends on the bound, where without it the optimum is 0.
TEST(DeviceFit, MinimizerEndsOnTheProjectedBound)
{
    Residuals residuals;
    residuals.count = 2;
    residuals.evaluate = [](const Eigen::VectorXd& x, Eigen::VectorXd& out) { out << x[0], x[0] - 0.5; };
    residuals.jacobian = [](const Eigen::VectorXd&, Eigen::MatrixXd& out) { out << 1.0, 1.0; };
    EXPECT_NEAR(levenbergMarquardt(residuals, Eigen::VectorXd::Constant(1, 3.0)).x[0], 0.25, 1e-9);
    residuals.project = [](Eigen::VectorXd& x) { x[0] = std::max(x[0], 1.0); };
    EXPECT_EQ(levenbergMarquardt(residuals, Eigen::VectorXd::Constant(1, 3.0)).x[0], 1.0);
}

// The deep-linear region: |Vgs| from VDD - 0.1 V to VDD and 0 < |Vds| <= VDD / 4, just inside and
// just past each limit
TEST(DeviceFitRegions, DeepLinearLimits)
{
    Geometry geometry{1e-6, 0.13e-6, 1};
    auto at = [&](double vgs, double vds) { return deepLinear(IvPoint{geometry, vgs, vds, 1e-5, 1e-4}, 1.2); };
    EXPECT_TRUE(at(1.2, 0.05));
    EXPECT_TRUE(at(1.1001, 0.2999));
    EXPECT_FALSE(at(1.0999, 0.05));
    EXPECT_FALSE(at(1.2001, 0.05));
    EXPECT_FALSE(at(1.2, 0.3001));
    EXPECT_FALSE(at(1.2, 0.0));
}

// Near threshold: 1 to 10% of Ion with |Vds| from VDD / 2, just inside and just past each limit
TEST(DeviceFitRegions, NearThresholdLimits)
{
    Geometry geometry{1e-6, 0.13e-6, 1};
    auto at = [&](double vds, double share) {
        return nearThreshold(IvPoint{geometry, 0.5, vds, share * 1e-4, 1e-4}, 1.2);
    };
    EXPECT_TRUE(at(0.6, 0.05));
    EXPECT_TRUE(at(0.6, 0.0101));
    EXPECT_TRUE(at(1.2, 0.0999));
    EXPECT_FALSE(at(0.5999, 0.05));
    EXPECT_FALSE(at(0.6, 0.0099));
    EXPECT_FALSE(at(0.6, 0.1001));
}

// The region figure is the worst relative error, in either order, and says so for no point.
TEST(DeviceFitRegions, FigureTakesTheWorstInBothOrders)
{
    PointError small{0.004, -0.4, "a"}, large{0.012, 1.2, "b"};
    EXPECT_NE(regionFigure({small, large}).find("+1.20% at b"), std::string::npos);
    EXPECT_NE(regionFigure({large, small}).find("+1.20% at b"), std::string::npos);
    EXPECT_EQ(regionFigure({}), "no point");
}

// A parameter 1e-6 inside its bound is on it, one 1e-3 inside is not, for upper and lower bounds.
TEST(DeviceFitRegions, ParametersOnBounds)
{
    CurrentLaw law = syntheticStackLaw();
    EXPECT_TRUE(parametersOnBounds(law).empty());

    law.n = 4.0 - 1e-6;
    law.ceilingSharpness = 0.5 + 1e-6;
    std::vector<std::string> found = parametersOnBounds(law);
    ASSERT_EQ(found.size(), 2u);
    EXPECT_EQ(found[0].rfind("n 3.999999 on its upper bound of 4", 0), 0u) << found[0];
    EXPECT_NE(found[1].find("ceiling_sharpness"), std::string::npos);
    EXPECT_NE(found[1].find("lower bound of 0.5"), std::string::npos);

    law.n = 4.0 - 1e-3;
    law.ceilingSharpness = 0.5 + 1e-3;
    EXPECT_TRUE(parametersOnBounds(law).empty());

    // the shield through its square root, and dl in metres
    law.shield = 20.0 - 1e-5;
    law.dl = 0.1e-6 - 1e-13;
    EXPECT_EQ(parametersOnBounds(law).size(), 2u);
}

// Tighter targets pull the deep-linear points of a law that the form cannot follow closer than
// the plain fit does, and a target that is not positive is refused. Whether the target stage is
// kept here depends on the last bits of the host's exp and pow: with glibc's FMA and AVX2 variants
// the stage is refused on this synthetic law, and with them turned off (GLIBC_TUNABLES
// glibc.cpu.hwcaps=-FMA,-AVX2) the same build keeps it. A refusal is a listed miss, which must
// stand on signoff/pending. A pass does not call the row stale, because another host passes.
TEST(DeviceFitRegions, TargetsTightenTheDeepLinearRegion)
{
    CurrentLaw truth = syntheticLaw();
    std::vector<IvPoint> points = syntheticPoints(truth, 0.06);
    // a conductance the form lacks: 3% more current below 0.1 V at full drive
    for (IvPoint& point : points)
        if (point.vgs > 1.05 && point.vds > 0.0 && point.vds < 0.1)
            point.id *= 1.0 + 0.03 * (1.0 - point.vds / 0.1);
    auto worstLinear = [&](const CurrentLaw& law) {
        double worst = 0.0;
        for (const IvPoint& point : points)
            if (deepLinear(point, 1.2))
                worst = std::max(worst, std::fabs(law.current(point.geometry, point.vgs, point.vds) / point.id - 1.0));
        return worst;
    };
    FitTargets loose;
    loose.deepLinear = 1.0;
    loose.nearThreshold = 1.0;
    FitTargets tight;
    tight.deepLinear = 0.002;
    double plain = worstLinear(fitLaw(points, 1.2, loose).law);
    LawFit fit = fitLaw(points, 1.2, tight);
    double tightened = worstLinear(fit.law);
    if (!(tightened < 0.8 * plain)) {
        const std::string key = "test:DeviceFitRegions.TargetsTightenTheDeepLinearRegion";
        bool listed = report::listed(report::parsePending(readFile("signoff/pending"), "signoff/pending"), key);
        EXPECT_TRUE(listed) << "the targets left the deep-linear worst at " << tightened << " against " << plain
                            << " plain, and " << key << " is not on signoff/pending";
    }

    // the targets may not take the worst fitted point past 0.8 of the bound or past its own
    EXPECT_LE(fit.worstRatio, std::max(0.8, fit.plainRatio) + 1e-12) << fit.worstRatio << " " << fit.plainRatio;

    tight.nearThreshold = 0.0;
    EXPECT_THROW(fitLaw(points, 1.2, tight), Error);
}

// A point whose current is not a number, or whose on current is not positive, is refused.
TEST(DeviceFitRegions, GarbledPointsFail)
{
    std::vector<IvPoint> points = syntheticPoints(syntheticLaw(), 0.08);
    std::vector<IvPoint> garbled = points;
    garbled[100].id = std::nan("");
    EXPECT_THROW(fitLaw(garbled, 1.2), Error);
    garbled = points;
    garbled[7].ion = 0.0;
    EXPECT_THROW(fitLaw(garbled, 1.2), Error);
}

// The worse of the B source's and our own worst point, in either order, the B source's on a tie, and
// a point without current adds to no region.
TEST(DeviceFitRegions, WorstOfThePlaybackInBothOrders)
{
    PlaybackSummary playback;
    playback.spice = {{0.4, 1.2, "spice"}};
    playback.own = {{0.7, -2.1, "own"}};
    EXPECT_EQ(worstPlayback(playback).where, "own");
    EXPECT_EQ(missFigure(playback), "0.700 of the bound (-2.10% of Id) at own");
    std::swap(playback.spice, playback.own);
    EXPECT_EQ(worstPlayback(playback).where, "own");
    playback.spice = playback.own;
    playback.spice[0].where = "spice";
    EXPECT_EQ(worstPlayback(playback).where, "spice");

    Geometry geometry{1e-6, 0.13e-6, 1};
    PlaybackSummary regions;
    addRegionPoint(regions, {geometry, 1.2, 0.1, 0.0, 1e-4}, 1e-6, "no current", 1.2);
    EXPECT_TRUE(regions.deepLinear.empty());
    addRegionPoint(regions, {geometry, 1.2, 0.1, 2e-5, 1e-4}, 2.02e-5, "deep", 1.2);
    ASSERT_EQ(regions.deepLinear.size(), 1u);
    EXPECT_NEAR(regions.deepLinear[0].percent, 1.0, 1e-9);
    EXPECT_TRUE(regions.nearThreshold.empty());
}
