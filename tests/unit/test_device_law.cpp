#include "device/law.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

using namespace ec::device;

namespace {

// The law as first written, one formula a line, with pow and fixed-point passes for Vdsat until
// they stop changing it.
struct PlainLaw {
    CurrentLaw law;

    double lengthFactor(const Geometry& g) const { return 1.0 - kReferenceLength / g.length; }
    double widthFactor(const Geometry& g) const { return kReferenceWidth * g.fingers / g.width - 1.0; }

    double threshold(const Geometry& g, double vds) const
    {
        double sigma = law.sigma + law.sigmaLength * lengthFactor(g) + law.sigmaWidth * widthFactor(g);
        return law.vth + law.vthLength * lengthFactor(g) + law.vthWidth * widthFactor(g) -
               (sigma + law.sigmaDrain * vds) * vds;
    }

    double effective(double overdrive) const
    {
        return std::max(overdrive, 0.0) +
               law.moderateWidth * std::log1p(std::exp(-std::fabs(overdrive) / law.moderateWidth));
    }

    double saturationAt(double overdrive) const
    {
        double veff = effective(overdrive);
        return law.k * std::pow(veff, law.m) / (1.0 + law.kappa * veff);
    }

    double saturationVoltage(const Geometry& g, double vgs) const
    {
        double vdsat = saturationAt(vgs - threshold(g, 0.0));
        for (int pass = 0; pass < 50; ++pass) {
            double next = saturationAt(vgs - threshold(g, vdsat));
            if (next == vdsat)
                break;
            vdsat = next;
        }
        return vdsat;
    }

    double current(const Geometry& g, double vgs, double vds) const
    {
        double fingerWidth = g.width / g.fingers;
        double width = (fingerWidth - (law.dw + law.dwLength * lengthFactor(g))) * g.fingers;
        double length = g.length - law.dl;
        double overdrive = vgs - threshold(g, vds);
        double veff = effective(overdrive);
        double exponent = law.n + law.nLength * lengthFactor(g);
        double ratio = vds / saturationAt(overdrive);
        double transition = ratio / std::pow(1.0 + std::pow(ratio, law.shape), 1.0 / law.shape);
        double lateral = law.thetaLateral + law.thetaLateralLength * lengthFactor(g);
        double bending = 1.0 + law.theta * veff - lateral * veff * (1.0 - transition);
        double saturated = law.b * width / length * std::pow(veff, exponent) / bending;
        double slope = law.lambda + law.lambdaLength * lengthFactor(g);
        return saturated * (1.0 + slope * vds) * transition;
    }
};

// Fitted at tt_1p20V_27C by extractcalc extract
CurrentLaw typicalNmos()
{
    CurrentLaw law;
    law.vth = 0.5032529064377036;
    law.b = 0.0004975448130097579;
    law.n = 2.362580127301088;
    law.k = 0.3234402695568201;
    law.m = 0.7237751757737413;
    law.kappa = -0.321202212722961;
    law.lambda = 0.01632021398673484;
    law.dw = 4.544186589645929e-08;
    law.dl = -1.2911853430956014e-07;
    law.sigma = 0.06895959000960904;
    law.vthLength = -0.23288501246602383;
    law.sigmaLength = -0.021493183699125017;
    law.lambdaLength = -0.024949827182564246;
    law.nLength = -0.10261185277331931;
    law.dwLength = -5.99187428818662e-08;
    law.vthWidth = 0.008560691797959777;
    law.sigmaWidth = 0.0012885066712981892;
    law.sigmaDrain = -0.014271681615391598;
    law.theta = 1.8065308356267444;
    law.thetaLateral = 0.8247307406462211;
    law.thetaLateralLength = -0.8360555530039275;
    law.shape = 2.1914129816369092;
    law.moderateWidth = 0.10135880222178371;
    return law;
}

CurrentLaw typicalPmos()
{
    CurrentLaw law;
    law.vth = 0.40497971710912967;
    law.b = 0.000159786595435868;
    law.n = 2.814873352690913;
    law.k = 0.39746590624992273;
    law.m = 0.9028714828992489;
    law.kappa = -0.37789025629738277;
    law.lambda = 0.02220945609402781;
    law.dw = -2.5611733728804825e-08;
    law.dl = 1.2748744780330904e-08;
    law.sigma = 0.06192941426780663;
    law.vthLength = -0.10447089026939725;
    law.sigmaLength = -0.06349114942505586;
    law.lambdaLength = -0.13396005427990604;
    law.nLength = 0.03943967116270192;
    law.dwLength = -1.3373185916215687e-07;
    law.vthWidth = 0.0077157545870916375;
    law.sigmaWidth = -0.0021033466628748356;
    law.sigmaDrain = -0.00659243460592411;
    law.theta = 3.7685364937699024;
    law.thetaLateral = 1.24903142167527;
    law.thetaLateralLength = -0.2472808120615161;
    law.shape = 2.3282987380859135;
    law.moderateWidth = 0.08087627189382707;
    return law;
}

struct Difference {
    double worst = 0.0;
    std::string where;
    int points = 0;

    void add(double value, double plain, const Geometry& g, double vgs, double vds)
    {
        ++points;
        double relative = plain == 0.0 ? std::fabs(value) : std::fabs(value - plain) / std::fabs(plain);
        if (!(relative <= worst)) {
            worst = relative;
            char text[96];
            std::snprintf(text, sizeof text, "w=%g l=%g ng=%d vgs=%.3f vds=%.3f", g.width, g.length, g.fingers, vgs, vds);
            where = text;
        }
    }
};

const std::vector<Geometry> lawGeometries()
{
    return {{0.55e-6, 0.13e-6, 1}, {1.12e-6, 0.13e-6, 1}, {0.74e-6, 0.26e-6, 1}, {2.0e-6, 0.26e-6, 2}};
}

constexpr double kVdd = 1.2;

}  // namespace

TEST(DeviceLaw, CurrentMatchesPlainFormulas)
{
    for (const CurrentLaw& law : {typicalNmos(), typicalPmos()}) {
        PlainLaw plain{law};
        Difference difference;
        for (const Geometry& g : lawGeometries())
            for (int gate = -20; gate <= 264; ++gate)
                for (int drain = 0; drain <= 132; ++drain) {
                    double vgs = 0.005 * gate;
                    double vds = 0.01 * drain;
                    difference.add(law.current(g, vgs, vds), plain.current(g, vgs, vds), g, vgs, vds);
                    difference.add(law.at(g).current(vgs, vds), plain.current(g, vgs, vds), g, vgs, vds);
                }
        EXPECT_EQ(difference.points, 2 * 4 * 285 * 133);
        EXPECT_LE(difference.worst, 1e-12) << difference.where;
    }
}

TEST(DeviceLaw, SaturationVoltageAndThresholdMatchPlainFormulas)
{
    for (const CurrentLaw& law : {typicalNmos(), typicalPmos()}) {
        PlainLaw plain{law};
        Difference saturation;
        Difference threshold;
        for (const Geometry& g : lawGeometries())
            for (int gate = -40; gate <= 264; ++gate) {
                double vgs = 0.005 * gate;
                saturation.add(law.saturationVoltage(g, vgs), plain.saturationVoltage(g, vgs), g, vgs, 0.0);
                saturation.add(law.at(g).saturationVoltage(vgs), plain.saturationVoltage(g, vgs), g, vgs, 0.0);
                double vds = vgs + 0.2;
                threshold.add(law.threshold(g, vds), plain.threshold(g, vds), g, 0.0, vds);
                threshold.add(law.at(g).threshold(vds), plain.threshold(g, vds), g, 0.0, vds);
            }
        EXPECT_EQ(saturation.points, 2 * 4 * 305);
        EXPECT_LE(saturation.worst, 1e-12) << saturation.where;
        EXPECT_LE(threshold.worst, 1e-12) << threshold.where;
    }
}

// The range above starts 0.5 V below the threshold. Deeper down the current is tiny but must still
// follow the same formulas.
TEST(DeviceLaw, CurrentMatchesPlainFormulasDeepBelowThreshold)
{
    CurrentLaw law = typicalNmos();
    PlainLaw plain{law};
    Geometry g{0.74e-6, 0.13e-6, 1};
    Difference difference;
    for (double vgs = -1.0; vgs < 0.0; vgs += 0.05)
        for (double vds : {1e-6, 0.05, kVdd})
            difference.add(law.current(g, vgs, vds), plain.current(g, vgs, vds), g, vgs, vds);
    EXPECT_LE(difference.worst, 1e-12) << difference.where;
    EXPECT_GT(law.current(g, -1.0, kVdd), 0.0);
}

TEST(DeviceLaw, NoCurrentWithoutDrainVoltage)
{
    CurrentLaw law = typicalPmos();
    for (const Geometry& g : lawGeometries())
        for (double vgs : {0.0, 0.4, kVdd})
            EXPECT_EQ(law.current(g, vgs, 0.0), 0.0);
}
