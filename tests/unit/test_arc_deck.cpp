#include "cell/netlist.h"
#include "core/corner.h"
#include "core/error.h"
#include "core/text.h"
#include "spice/runner.h"
#include "timing/arc_deck.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>

using namespace ec;
using namespace ec::timing;

namespace {

std::string kitSubcircuit(const std::string& cell)
{
    return cell::readSubcircuit(cell::kitStdcellPath("spice/sg13g2_stdcell.spice"), cell).text;
}

ArcSetup inverterSetup(const std::string& netlist, const std::string& cell)
{
    ArcSetup setup;
    setup.cell = cell;
    setup.netlist = netlist;
    setup.ports = {"Y", "A", "VDD", "VSS"};
    setup.inputPin = "A";
    setup.outputPin = "Y";
    setup.inputEdge = Edge::Rise;
    setup.outputEdge = Edge::Fall;
    setup.corner = defaultCorner();
    return setup;
}

std::vector<ArcMeasurement> simulate(const ArcSetup& setup, const std::vector<ArcPoint>& points,
                                     double stepScale = 1.0)
{
    std::vector<std::vector<size_t>> index;
    auto decks = arcDecks(setup, points, index, 24, stepScale);
    spice::RunnerOptions options;
    options.buildDir = temporaryFolder("extractcalc-arc");
    options.workers = 2;
    options.useCache = false;
    auto results = spice::Runner(options).run(decks);
    return arcMeasurements(decks, results, index, points.size(), setup.thresholds);
}

// Far-node voltage of an RC branch driven by a falling ramp from vdd to 0 over `ramp`.
double farVoltage(double time, double vdd, double ramp, double tau)
{
    double slope = vdd / ramp;
    if (time <= 0.0)
        return vdd;
    if (time <= ramp)
        return vdd - slope * (time - tau * (1.0 - std::exp(-time / tau)));
    double atEnd = vdd - slope * (ramp - tau * (1.0 - std::exp(-ramp / tau)));
    return atEnd * std::exp(-(time - ramp) / tau);
}

double fallingCrossing(const std::function<double(double)>& wave, double level, double high)
{
    double low = 0.0;
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        (wave(middle) > level ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

// An ideal inverting source into a pi: the driving point is the mirrored ramp and the far node
// is the RC response in closed form, so the deck's measurements can be checked by hand.
TEST(ArcDeck, IdealRampIntoPiMatchesClosedForm)
{
    std::string ideal = ".subckt ideal_inv Y A VDD VSS\ne1 Y VSS VDD A 1\n.ends";
    ArcSetup setup = inverterSetup(ideal, "ideal_inv");
    ArcPoint point;
    point.slew = 120e-12;
    point.load = {2e-15, 2000.0, 50e-15};
    auto measured = simulate(setup, {point});
    ASSERT_EQ(measured.size(), 1u);
    ASSERT_TRUE(measured[0].hasFar);

    double vdd = setup.corner.vdd;
    double ramp = point.slew / 0.6;
    double tau = point.load.r * point.load.c2;
    auto far = [&](double t) { return farVoltage(t, vdd, ramp, tau); };
    double delayFar = fallingCrossing(far, 0.5 * vdd, 50 * tau + ramp) - 0.5 * ramp;
    double slewFar = fallingCrossing(far, 0.2 * vdd, 50 * tau + ramp) - fallingCrossing(far, 0.8 * vdd, 50 * tau + ramp);

    EXPECT_NEAR(measured[0].delayDriving, 0.0, 0.05e-12);
    EXPECT_NEAR(measured[0].slewDriving, point.slew, 0.001 * point.slew);
    EXPECT_NEAR(measured[0].delayFar, delayFar, 0.002 * delayFar);
    EXPECT_NEAR(measured[0].slewFar, slewFar, 0.002 * slewFar);
}

// Halving the time step moves no delay or slew by more than 0.2% or 0.05 ps.
TEST(ArcDeck, HalvingTheStepMovesDelayWithinShare)
{
    ArcSetup setup = inverterSetup(kitSubcircuit("sg13g2_inv_1"), "sg13g2_inv_1");
    std::vector<ArcPoint> points(3);
    points[0].slew = 10e-12;
    points[0].load.c1 = 0.5e-15;
    points[1].slew = 2.6e-9;
    points[1].load = {0.5e-15, 5000.0, 300e-15};
    // a fast ramp into a large lumped load, where the step follows the output edge
    points[2].slew = 10e-12;
    points[2].load.c1 = 300e-15;
    auto normal = simulate(setup, points, 1.0);
    auto halved = simulate(setup, points, 0.5);
    auto share = [](double value) { return std::max(0.002 * std::fabs(value), 0.05e-12); };
    for (size_t i = 0; i < points.size(); ++i) {
        EXPECT_NEAR(normal[i].delayDriving, halved[i].delayDriving, share(halved[i].delayDriving)) << i;
        EXPECT_NEAR(normal[i].slewDriving, halved[i].slewDriving, share(halved[i].slewDriving)) << i;
    }
    EXPECT_NEAR(normal[1].delayFar, halved[1].delayFar, share(halved[1].delayFar));
    EXPECT_NEAR(normal[1].slewFar, halved[1].slewFar, share(halved[1].slewFar));
}

TEST(ArcDeck, PortWithoutLevelIsAnError)
{
    ArcSetup setup = inverterSetup(kitSubcircuit("sg13g2_inv_1"), "sg13g2_inv_1");
    setup.ports = {"Y", "A", "B", "VDD", "VSS"};
    std::vector<std::vector<size_t>> index;
    ArcPoint point;
    point.slew = 50e-12;
    point.load.c1 = 1e-15;
    EXPECT_THROW(arcDecks(setup, {point}, index), Error);
}

TEST(ArcDeck, LumpedAndPiPointsGoToSeparateDecks)
{
    ArcSetup setup = inverterSetup(kitSubcircuit("sg13g2_inv_1"), "sg13g2_inv_1");
    std::vector<ArcPoint> points(3);
    for (auto& point : points)
        point.slew = 50e-12, point.load.c1 = 1e-15;
    points[1].load.r = 1000.0;
    points[1].load.c2 = 10e-15;
    points[2].load.r = 0.5e-3;
    points[2].load.c2 = 10e-15;
    std::vector<std::vector<size_t>> index;
    auto decks = arcDecks(setup, points, index);
    ASSERT_EQ(decks.size(), 2u);
    EXPECT_EQ(index[0], (std::vector<size_t>{0, 2}));
    EXPECT_EQ(index[1], (std::vector<size_t>{1}));
    EXPECT_EQ(decks[0].text.find("r1 out far"), std::string::npos);
    EXPECT_NE(decks[1].text.find("r1 out far"), std::string::npos);
    EXPECT_NE(decks[0].text.find("alterparam c1value=1.1e-14"), std::string::npos);
}

// The stop level lies beyond the last measured level of the output edge, toward its rail, with
// every threshold unequal so that a swapped edge or level shows.
TEST(ArcDeck, StopLineLiesPastTheLastMeasuredLevel)
{
    ArcSetup setup = inverterSetup(kitSubcircuit("sg13g2_inv_1"), "sg13g2_inv_1");
    setup.thresholds.outputRise = 0.45;
    setup.thresholds.outputFall = 0.55;
    setup.thresholds.slewLowerRise = 0.1;
    setup.thresholds.slewUpperRise = 0.7;
    setup.thresholds.slewLowerFall = 0.3;
    setup.thresholds.slewUpperFall = 0.9;
    double vdd = setup.corner.vdd;
    setup.outputEdge = Edge::Rise;
    EXPECT_EQ(stopLine(setup, "far"), "stop when v(far) > " + formatNumber(0.85 * vdd));
    setup.outputEdge = Edge::Fall;
    EXPECT_EQ(stopLine(setup, "out"), "stop when v(out) < " + formatNumber(0.15 * vdd));
    setup.thresholds.outputFall = 0.25;
    EXPECT_EQ(stopLine(setup, "out"), "stop when v(out) < " + formatNumber(0.125 * vdd));
}

// A π point and a lumped one measured with the stop, against the same decks with the stop taken
// out, so that each runs to the settling bound.
TEST(ArcDeck, StoppedRunsMeasureAsFullOnes)
{
    ArcSetup setup = inverterSetup(kitSubcircuit("sg13g2_inv_1"), "sg13g2_inv_1");
    setup.inputEdge = Edge::Fall;
    setup.outputEdge = Edge::Rise;
    std::vector<ArcPoint> points(3);
    points[0].slew = 43e-12;
    points[0].load = {0.92e-15, 7780.0, 261e-15};
    points[1].slew = 300e-12;
    points[1].load = {4e-15, 2000.0, 20e-15};
    points[2].slew = 20e-12;
    points[2].load.c1 = 30e-15;

    std::vector<std::vector<size_t>> index;
    auto stopped = arcDecks(setup, points, index);
    auto full = stopped;
    for (spice::Deck& deck : full) {
        std::string text;
        for (const std::string& line : split(deck.text, '\n'))
            if (!startsWith(line, "stop when") && line != "delete all")
                text += line + "\n";
        ASSERT_NE(text, deck.text);
        deck.text = text;
        deck.name += "_full";
    }
    spice::RunnerOptions options;
    options.buildDir = temporaryFolder("extractcalc-arc-stop");
    options.workers = 2;
    options.useCache = false;
    spice::Runner runner(options);
    auto early = arcMeasurements(stopped, runner.run(stopped), index, points.size(), setup.thresholds);
    auto late = arcMeasurements(full, runner.run(full), index, points.size(), setup.thresholds);
    for (size_t i = 0; i < points.size(); ++i) {
        EXPECT_NEAR(early[i].delayDriving, late[i].delayDriving, 1e-4 * late[i].delayDriving + 0.01e-12) << i;
        EXPECT_NEAR(early[i].slewDriving, late[i].slewDriving, 1e-4 * late[i].slewDriving) << i;
        EXPECT_EQ(early[i].hasFar, late[i].hasFar);
        if (late[i].hasFar) {
            EXPECT_NEAR(early[i].delayFar, late[i].delayFar, 1e-4 * late[i].delayFar) << i;
            EXPECT_NEAR(early[i].slewFar, late[i].slewFar, 1e-4 * late[i].slewFar) << i;
        }
    }
}
