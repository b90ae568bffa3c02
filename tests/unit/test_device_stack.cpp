#include "core/corner.h"
#include "core/text.h"
#include "device/extract.h"
#include "device/fit.h"
#include "device/model_file.h"
#include "report/unmet.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace ec;
using namespace ec::device;

// A behavioural PMOS standing for a two-high stack with a known law, stack terms included, goes
// through the stack's I-V deck (the held-on gate node and the PMOS signs) and the fitter, which must
// hand the law back within the tolerance of the single-device test.
TEST(DeviceStack, RecoversLawOfBehaviouralStack)
{
    CurrentLaw truth;
    truth.vth = 0.38;
    truth.b = 2.2e-5;
    truth.n = 2.2;
    truth.k = 0.45;
    truth.m = 0.55;
    truth.kappa = 0.1;
    truth.lambda = 0.04;
    truth.dw = 0.02e-6;
    truth.dl = 0.01e-6;
    truth.sigma = 0.03;
    truth.vthLength = 0.02;
    truth.sigmaLength = 0.01;
    truth.lambdaLength = 0.02;
    truth.nLength = 0.05;
    truth.theta = 0.3;
    truth.shape = 2.1;
    truth.moderateWidth = 0.07;
    truth.series = 1.5;
    truth.ceilingInverse = 3.0;
    truth.ceilingSharpness = 1.5;
    truth.shield = 1.2;

    const Corner& corner = defaultCorner();
    KindSpec stack = kindSpec("pmos2_1");
    BiasGrid grid;
    grid.count = 34;
    grid.step = 0.04;

    std::vector<Geometry> geometries;
    std::vector<spice::Deck> decks;
    for (double length : sweepLengths())
        for (double width : trainingWidths()) {
            Geometry geometry{width, length, 1};
            // the stack's own lines with its devices left out: the held-on gate node stays
            std::string lines = deviceLines(stack, geometry, corner.vdd);
            std::string held = lines.substr(0, lines.find('\n'));
            std::string device = held + "\n" + behaviouralSource(truth, geometry, "device", "s", "d", "v(s,g)", "v(s,d)");
            decks.push_back(ivDeck("behavioural_stack_" + std::to_string(decks.size()), corner, stack.type, device, grid));
            geometries.push_back(geometry);
        }
    spice::RunnerOptions options;
    options.workers = 4;
    std::vector<spice::DeckResult> results = spice::Runner(options).run(decks);

    std::vector<IvPoint> points;
    for (size_t i = 0; i < results.size(); ++i) {
        ASSERT_TRUE(results[i].ok) << results[i].error;
        std::vector<IvPoint> some = trainingPoints(geometries[i], ivCurrents(results[i], grid), grid, corner.vdd);
        points.insert(points.end(), some.begin(), some.end());
    }
    LawFit fit = fitLaw(points, corner.vdd);
    EXPECT_LT(fit.worstRatio, 0.01);
    EXPECT_NEAR(fit.law.vth, truth.vth, 1e-3);
    EXPECT_NEAR(fit.law.n, truth.n, 1e-2);
    EXPECT_NEAR(fit.law.sigma, truth.sigma, 1e-3);
    EXPECT_NEAR(fit.law.dw, truth.dw, 1e-9);
    EXPECT_NEAR(fit.law.dl, truth.dl, 1e-9);
    EXPECT_NEAR(fit.law.series, truth.series, 0.02 * truth.series);
    EXPECT_NEAR(fit.law.ceilingInverse, truth.ceilingInverse, 0.02 * truth.ceilingInverse);
    EXPECT_NEAR(fit.law.shield, truth.shield, 0.02 * truth.shield);
}

TEST(DeviceStack, StackLinesHoldTheOtherGatesOn)
{
    Geometry geometry{0.74e-6, 0.13e-6, 1};
    EXPECT_EQ(deviceLines(kindSpec("nmos"), geometry, 1.2), "xdevice d g s s sg13_lv_nmos w=7.4e-07 l=1.3e-07 ng=1");
    EXPECT_EQ(deviceLines(kindSpec("pmos3_2"), geometry, 1.08),
              "von on s -1.08\n"
              "xdevice1 n1 on s s sg13_lv_pmos w=7.4e-07 l=1.3e-07 ng=1\n"
              "xdevice2 n2 g n1 s sg13_lv_pmos w=7.4e-07 l=1.3e-07 ng=1\n"
              "xdevice3 d on n2 s sg13_lv_pmos w=7.4e-07 l=1.3e-07 ng=1");
}

namespace {

// Current of a two-high NMOS stack from the single device's law, the inner node found by bisection
// so that both devices carry the same current. The body effect of the upper device is left out,
// which costs little at a moderate drain voltage.
double stackByHand(const CurrentLaw& single, const Geometry& geometry, int position, double vg, double vds,
                   double vdd)
{
    double low = 0.0, high = vds;
    for (int i = 0; i < 100; ++i) {
        double inner = 0.5 * (low + high);
        double lower = single.current(geometry, position == 1 ? vg : vdd, inner);
        double upper = single.current(geometry, (position == 2 ? vg : vdd) - inner, vds - inner);
        (lower > upper ? high : low) = inner;
    }
    return single.current(geometry, position == 1 ? vg : vdd, 0.5 * (low + high));
}

}  // namespace

// The committed two-high NMOS laws of tt_1p20V_m40C at 0.8 V on the gate and 0.4 V on the drain,
// against the single device's law solved for the inner node. The two switching positions differ by
// more than 10% there, so a stack wired with the wrong device switching would miss.
// The single law carries no body effect, which the upper device of the stack sees, so the hand
// figure can sit above the stack's own law. A miss of the 2% is a listed miss: it stands on
// signoff/pending with its figure, and the row must go when the check passes again. Beyond 10% it
// fails outright, which still catches a factor of 2 or a swapped position.
TEST(DeviceStack, TwoHighNmosAgainstTheSingleDeviceByHand)
{
    DeviceModel model = readModelFile("models/tt_1p20V_m40C.model");
    const CurrentLaw& single = model.kind("nmos").law;
    Geometry geometry{0.74e-6, 0.13e-6, 1};
    double vdd = findCorner(model.corner).vdd;
    double at[3] = {0.0, 0.0, 0.0};
    double worst = 0.0;
    for (int position : {1, 2}) {
        double law = model.kind("nmos2_" + std::to_string(position)).law.current(geometry, 0.8, 0.4);
        double hand = stackByHand(single, geometry, position, 0.8, 0.4, vdd);
        EXPECT_NEAR(law, hand, 0.10 * hand) << "position " << position;
        worst = std::max(worst, std::fabs(law - hand) / hand);
        at[position] = law;
    }
    EXPECT_GT(std::abs(at[1] - at[2]), 0.1 * at[2]);

    const std::string key = "test:DeviceStack.TwoHighNmosAgainstTheSingleDeviceByHand";
    bool listed = report::listed(report::parsePending(readFile("signoff/pending"), "signoff/pending"), key);
    if (worst > 0.02)
        EXPECT_TRUE(listed) << "hand check misses 2% by " << 100.0 * worst << "%, and " << key
                            << " is not on signoff/pending";
    else
        EXPECT_FALSE(listed) << "hand check is within 2% (" << 100.0 * worst << "%), so remove " << key
                             << " from signoff/pending";
}
