#include "core/error.h"
#include "timing/linear_piece.h"
#include "timing/waveform.h"
#include "waveform_fixture.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

using namespace ec;
using namespace ec::timing;
using namespace ec::test;
using detail::LinearPiece;

namespace {

// phi_k in long double as the reference: its series near 0, the closed form further out
long double referencePhi(int k, long double z)
{
    if (std::abs(z) > 3.0L) {
        long double phi = (std::exp(z) - 1.0L) / z, factorial = 1.0L;
        for (int j = 1; j < k; ++j) {
            factorial *= j;
            phi = (phi - 1.0L / factorial) / z;
        }
        return phi;
    }
    long double sum = 0.0L, term = 1.0L;
    for (int j = 1; j <= k; ++j)
        term /= j;
    for (int j = 0; j < 60; ++j) {
        sum += term;
        term *= z / (j + k + 1);
    }
    return sum;
}

void expectPieceSelfConsistent(const LinearPiece& piece, double length)
{
    // the slope against central differences of the change, the integral against Simpson's rule
    for (double offset : {0.1 * length, 0.5 * length, length}) {
        double h = 1e-6 * length;
        auto slope = piece.slope(piece.basis(offset));
        auto before = piece.at(offset - h), after = piece.at(offset + h);
        EXPECT_NEAR(slope.first, (after.first - before.first) / (2 * h), 1e-6 * std::abs(slope.first) + 1e-3);
        EXPECT_NEAR(slope.second, (after.second - before.second) / (2 * h), 1e-6 * std::abs(slope.second) + 1e-3);
    }
    constexpr int intervals = 2000;
    double step = length / intervals, sum = 0.0;
    for (int i = 0; i <= intervals; ++i) {
        double weight = (i == 0 || i == intervals) ? 1.0 : (i % 2 ? 4.0 : 2.0);
        sum += weight * piece.at(i * step).first;
    }
    sum *= step / 3.0;
    EXPECT_NEAR(piece.integral(piece.basis(length)), sum, 1e-9 * std::abs(sum));
}

}  // namespace

TEST(PhiFunctions, MatchTheReferenceOnBothSidesOfTheSwitch)
{
    for (double z : {-30.0, -3.0, -1.0000001, -0.9999999, -0.3, 0.0, 1e-9, 0.4, 0.9999999, 1.0000001, 2.5}) {
        double phi[5];
        detail::phiFunctions(z, phi);
        for (int k = 0; k < 5; ++k) {
            long double reference = referencePhi(k + 1, z);
            EXPECT_NEAR(phi[k], static_cast<double>(reference), 1e-12 * std::abs(static_cast<double>(reference)))
                << "phi" << k + 1 << " at " << z;
        }
    }
}

TEST(LinearPiece, SlopeAndIntegralFollowTheChange)
{
    LinearPiece lumped = LinearPiece::scalar(2e-4, 5 * fF, -3e10);
    lumped.setForcing(4e5, -2e16);
    expectPieceSelfConsistent(lumped, 20 * ps);

    // well apart and nearly equal eigenvalues of the pi
    LinearPiece pi = LinearPiece::pi(2e-4, 1 * fF, 2e3, 50 * fF, -3e10, 1e9);
    pi.setForcing(4e5, -2e16);
    expectPieceSelfConsistent(pi, 40 * ps);
    LinearPiece close = LinearPiece::pi(0.0, 1 * fF, 1e3, 1 * fF, -3e10, 1e9);
    close.setForcing(4e5, -2e16);
    expectPieceSelfConsistent(close, 3 * ps);
}

// Each marked level is a point of the waveform, so reading the crossing from it is exact.
TEST(StageLevels, MarkedLevelsArePointsOfTheWaveform)
{
    auto pair = test::inverterPair();
    Pwl input = rampInput(80 * ps, Edge::Rise, vdd, Thresholds{});
    StageResponse response = solveStage(pair, Edge::Fall, input, {3 * fF, 2e3, 30 * fF}, {});
    for (const Pwl* waveform : {&response.driving, &response.far})
        for (double level : SolveOptions().levels) {
            double target = level * vdd;
            auto hit = std::find_if(waveform->v.begin(), waveform->v.end(),
                                    [&](double v) { return std::abs(v - target) < 1e-9 * vdd; });
            ASSERT_NE(hit, waveform->v.end()) << level;
            double time = waveform->t[static_cast<size_t>(hit - waveform->v.begin())];
            EXPECT_NEAR(waveform->crossing(target, Edge::Fall), time, 1e-6 * ps) << level;
        }
}

// The measurement solve stops after the thresholds and keeps coarser pieces, and it must give the
// same delays and slews as the whole waveform.
TEST(StageLevels, MeasurementSolveAgreesWithTheWholeWaveform)
{
    auto pair = test::inverterPair();
    Thresholds thresholds;
    for (Edge output : {Edge::Fall, Edge::Rise}) {
        Edge inputEdge = output == Edge::Fall ? Edge::Rise : Edge::Fall;
        for (PiLoad load : {PiLoad{0.5 * fF, 0.0, 0.0}, PiLoad{5 * fF, 1e3, 50 * fF}, PiLoad{0.5 * fF, 5e3, 300 * fF}})
            for (double slew : {10 * ps, 400 * ps, 2.6e-9}) {
                Pwl input = rampInput(slew, inputEdge, vdd, thresholds);
                StageResponse whole = solveStage(pair, output, input, load, {});
                StageResponse measured = solveStage(pair, output, input, load, {}, measurementOptions(thresholds));
                EXPECT_LE(measured.driving.t.back(), whole.driving.t.back());
                EXPECT_TRUE(std::isnan(measured.shortCircuitCharge));
                ArcTiming a = measureArc(input, inputEdge, whole, output, vdd, thresholds);
                ArcTiming b = measureArc(input, inputEdge, measured, output, vdd, thresholds);
                auto close = [](double x, double y) { return std::max(0.001 * std::abs(y), 0.02 * ps); };
                EXPECT_NEAR(b.delayDriving, a.delayDriving, close(b.delayDriving, a.delayDriving));
                EXPECT_NEAR(b.slewDriving, a.slewDriving, close(b.slewDriving, a.slewDriving));
                EXPECT_NEAR(b.delayFar, a.delayFar, close(b.delayFar, a.delayFar));
                EXPECT_NEAR(b.slewFar, a.slewFar, close(b.slewFar, a.slewFar));
            }
    }
}

TEST(StageLevels, BadOptionsFail)
{
    auto pair = test::inverterPair();
    Pwl input = rampInput(20 * ps, Edge::Rise, vdd, Thresholds{});
    PiLoad load{2 * fF, 0.0, 0.0};
    SolveOptions options;
    options.levels = {0.5, 1.0};
    EXPECT_THROW(solveStage(pair, Edge::Fall, input, load, {}, options), Error);
    options.levels = {0.0};
    EXPECT_THROW(solveStage(pair, Edge::Fall, input, load, {}, options), Error);
    options = SolveOptions();
    options.pieceStep = 0.0;
    EXPECT_THROW(solveStage(pair, Edge::Fall, input, load, {}, options), Error);
    options.pieceStep = 0.51;
    EXPECT_THROW(solveStage(pair, Edge::Fall, input, load, {}, options), Error);
}
