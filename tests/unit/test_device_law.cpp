#include "device/law.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

using namespace ec::device;

namespace {

// The law as first written, one formula a line, with pow and eight fixed-point passes for Vdsat.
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
        for (int pass = 0; pass < 8; ++pass)
            vdsat = saturationAt(vgs - threshold(g, vdsat));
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
        double saturated = law.b * width / length * std::pow(veff, exponent) / (1.0 + law.theta * veff);
        double ratio = vds / saturationAt(overdrive);
        double transition = ratio / std::pow(1.0 + std::pow(ratio, law.shape), 1.0 / law.shape);
        double slope = law.lambda + law.lambdaLength * lengthFactor(g);
        return saturated * (1.0 + slope * vds) * transition;
    }
};

// Fitted at tt_1p20V_27C by extractcalc extract
CurrentLaw typicalNmos()
{
    CurrentLaw law;
    law.vth = 0.5081236214149847;
    law.b = 0.0003645459068235197;
    law.n = 2.326315296529783;
    law.k = 0.28304980006698727;
    law.m = 0.6867086340019559;
    law.kappa = -0.29701590353897755;
    law.lambda = -0.06675417788786209;
    law.dw = 4.6054765354253086e-08;
    law.dl = -6.487040258789714e-08;
    law.sigma = 0.06943658983322795;
    law.vthLength = -0.2603096374215629;
    law.sigmaLength = -0.048412220206040656;
    law.lambdaLength = 0.18577086413011723;
    law.nLength = -0.1087651443709868;
    law.dwLength = -4.5123029827809004e-08;
    law.vthWidth = 0.00869807791195938;
    law.sigmaWidth = 0.0018036724291771438;
    law.sigmaDrain = -0.009435250939259607;
    law.theta = 1.4338084638430515;
    law.shape = 1.8532662575045977;
    law.moderateWidth = 0.1002744730255868;
    return law;
}

CurrentLaw typicalPmos()
{
    CurrentLaw law;
    law.vth = 0.38817924591698755;
    law.b = 7.971733331955354e-05;
    law.n = 2.681144905179145;
    law.k = 0.3526135550900953;
    law.m = 0.9431533682608586;
    law.kappa = -0.35564942678762396;
    law.lambda = -0.06260954170531907;
    law.dw = -3.1799800276689284e-08;
    law.dl = 1.7934704240926716e-08;
    law.sigma = 0.0553950641010665;
    law.vthLength = -0.10804802193286198;
    law.sigmaLength = -0.07136641330543762;
    law.lambdaLength = -0.0653092269041155;
    law.nLength = 0.012125214954220453;
    law.dwLength = -1.211430742012305e-07;
    law.vthWidth = 0.007559536390848688;
    law.sigmaWidth = -0.0028638266054961583;
    law.sigmaDrain = 0.0017607225905245;
    law.theta = 1.2454854534456437;
    law.shape = 1.8419826440200384;
    law.moderateWidth = 0.07068173930626004;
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
