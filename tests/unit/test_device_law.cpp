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

    double shielded(double vds) const
    {
        if (law.shield == 0.0 || vds <= 0.0)
            return vds;
        return vds / std::pow(1.0 + std::pow(law.shield * vds, law.shape), 1.0 / law.shape);
    }

    double threshold(const Geometry& g, double vds) const
    {
        double sigma = law.sigma + law.sigmaLength * lengthFactor(g) + law.sigmaWidth * widthFactor(g);
        double seen = shielded(vds);
        return law.vth + law.vthLength * lengthFactor(g) + law.vthWidth * widthFactor(g) -
               (sigma + law.sigmaDrain * seen) * seen;
    }

    double effective(double overdrive) const
    {
        return std::max(overdrive, 0.0) +
               law.moderateWidth * std::log1p(std::exp(-std::fabs(overdrive) / law.moderateWidth));
    }

    double saturated(const Geometry& g, double veff) const
    {
        return std::pow(veff, law.n + law.nLength * lengthFactor(g)) / (1.0 + law.theta * veff);
    }

    // the ceiling's share of the saturation current
    double share(const Geometry& g, double veff, double vds) const
    {
        double ceiling = law.ceilingInverse * std::exp(law.ceilingLength * lengthFactor(g)) / (1.0 + law.ceilingSlope * vds);
        return 1.0 / std::pow(1.0 + std::pow(ceiling * saturated(g, veff), law.ceilingSharpness), 1.0 / law.ceilingSharpness);
    }

    double saturationAt(const Geometry& g, double overdrive, double vds) const
    {
        double veff = effective(overdrive);
        double series = law.series * std::exp(law.seriesLength * lengthFactor(g) + law.seriesWidth * widthFactor(g));
        return (law.k * std::pow(veff, law.m) / (1.0 + law.kappa * veff) + series * saturated(g, veff)) *
               share(g, veff, vds);
    }

    double saturationVoltage(const Geometry& g, double vgs) const
    {
        double vdsat = saturationAt(g, vgs - threshold(g, 0.0), 0.0);
        for (int pass = 0; pass < 50; ++pass) {
            double next = saturationAt(g, vgs - threshold(g, vdsat), vdsat);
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
        double ratio = vds / saturationAt(g, overdrive, vds);
        double transition = ratio / std::pow(1.0 + std::pow(ratio, law.shape), 1.0 / law.shape);
        double lateral = law.thetaLateral + law.thetaLateralLength * lengthFactor(g);
        double bending = 1.0 + law.theta * veff - lateral * veff * (1.0 - transition);
        double saturated = law.b * width / length * std::pow(veff, exponent) * share(g, veff, vds) / bending;
        double slope = law.lambda + law.lambdaLength * lengthFactor(g);
        return saturated * (1.0 + slope * shielded(vds)) * transition;
    }
};

// Fitted at tt_1p20V_27C by extractcalc extract
CurrentLaw typicalNmos()
{
    CurrentLaw law;
    law.vth = 0.3386584212027797;
    law.b = 0.0012471733502938214;
    law.n = 3.999999;
    law.k = 0.38686178020237943;
    law.m = 1.1377147513965502;
    law.kappa = -0.039581384351393696;
    law.lambda = 0.001416719953101004;
    law.dw = 4.294909050546593e-08;
    law.dl = -1.101099024421917e-07;
    law.sigma = 0.06958168126010232;
    law.vthLength = -0.19935443863872981;
    law.sigmaLength = -0.017240077495172;
    law.lambdaLength = -0.03237534900138001;
    law.nLength = -0.47232125563820715;
    law.dwLength = -6.339421493147881e-08;
    law.vthWidth = 0.008454216843975154;
    law.sigmaWidth = 0.0004983943645535527;
    law.sigmaDrain = -0.013909623036817618;
    law.theta = 3.208898683266382;
    law.thetaLateral = 1.2155772229301876;
    law.thetaLateralLength = -1.0332195156895871;
    law.shape = 2.2855847075578604;
    law.moderateWidth = 0.08695163224864118;
    law.series = 2.4169541729415243;
    law.seriesLength = -0.15622114872161752;
    law.seriesWidth = 0.04700260732428839;
    law.ceilingInverse = 1.9838990467849418;
    law.ceilingLength = -0.38107090250317127;
    law.ceilingSlope = 0.05337276323064384;
    law.ceilingSharpness = 0.5514959460961042;
    law.shield = 1.6502535611854825e-14;
    return law;
}

CurrentLaw typicalPmos()
{
    CurrentLaw law;
    law.vth = 0.3627786019672778;
    law.b = 0.002853957218670149;
    law.n = 3.6845853445078425;
    law.k = 0.4406761654583997;
    law.m = 0.9527753698055599;
    law.kappa = -0.4606488017076299;
    law.lambda = 0.09677288994297034;
    law.dw = -5.267076420003183e-09;
    law.dl = 5.1889212526708205e-08;
    law.sigma = 0.056014026981875235;
    law.vthLength = -0.03648736277241901;
    law.sigmaLength = -0.05918793845358418;
    law.lambdaLength = -0.17410501062411501;
    law.nLength = -0.6744429721995696;
    law.dwLength = -1.5399427282091427e-07;
    law.vthWidth = 0.006137941634101169;
    law.sigmaWidth = -0.0020653431971474996;
    law.sigmaDrain = -0.006724366874852819;
    law.theta = 76.46234050259217;
    law.thetaLateral = 26.724246983229577;
    law.thetaLateralLength = -18.032752105113456;
    law.shape = 2.513442736562842;
    law.moderateWidth = 0.06695164920926715;
    law.series = 29.635217262107403;
    law.seriesLength = -5.870341195524414;
    law.seriesWidth = -0.17669397946374138;
    law.ceilingInverse = 9.530310580850978;
    law.ceilingLength = -2.7838068731615007;
    law.ceilingSlope = -0.15401258373925794;
    law.ceilingSharpness = 0.500001;
    law.shield = 0.21634785512397617;
    return law;
}

// A three-high PMOS stack switching at the rail, where every stack term is in use
CurrentLaw typicalStack()
{
    CurrentLaw law;
    law.vth = 0.287686760968621;
    law.b = 0.00019131299543215276;
    law.n = 3.999999;
    law.k = 0.1949543583291694;
    law.m = 0.8540201726230553;
    law.kappa = -0.27787130452297165;
    law.lambda = 0.07950766243592249;
    law.dw = -1.3116199585280447e-08;
    law.dl = 2.076971492733886e-08;
    law.sigma = 0.10113343894436647;
    law.vthLength = -0.11347195392484968;
    law.sigmaLength = -0.1805948535442614;
    law.lambdaLength = 0.991691142528339;
    law.nLength = -0.013773922710754114;
    law.dwLength = -1.1528671191933327e-07;
    law.vthWidth = 0.006095362207694858;
    law.sigmaWidth = -0.0008338980808572684;
    law.sigmaDrain = -0.010241995418280962;
    law.theta = 3.8825085301753792;
    law.thetaLateral = 1.864393515381945;
    law.thetaLateralLength = 0.4855430926325285;
    law.shape = 3.791792588972964;
    law.moderateWidth = 0.05391331963767709;
    law.series = 14.23479907840431;
    law.seriesLength = 0.13374012287273535;
    law.seriesWidth = -0.02449174955137682;
    law.ceilingInverse = 26.68715271660087;
    law.ceilingLength = 0.30011509215199494;
    law.ceilingSlope = 0.0056014348709640905;
    law.ceilingSharpness = 1.4048328023372925;
    law.shield = 2.237209713508674;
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
    for (const CurrentLaw& law : {typicalNmos(), typicalPmos(), typicalStack()}) {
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
    for (const CurrentLaw& law : {typicalNmos(), typicalPmos(), typicalStack()}) {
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
    for (const CurrentLaw& law : {typicalNmos(), typicalStack()}) {
        PlainLaw plain{law};
        Geometry g{0.74e-6, 0.13e-6, 1};
        Difference difference;
        for (double vgs = -1.0; vgs < 0.0; vgs += 0.05)
            for (double vds : {1e-6, 0.05, kVdd})
                difference.add(law.current(g, vgs, vds), plain.current(g, vgs, vds), g, vgs, vds);
        EXPECT_LE(difference.worst, 1e-12) << difference.where;
        EXPECT_GT(law.current(g, -1.0, kVdd), 0.0);
    }
}

TEST(DeviceLaw, NoCurrentWithoutDrainVoltage)
{
    for (const CurrentLaw& law : {typicalPmos(), typicalStack()})
        for (const Geometry& g : lawGeometries())
            for (double vgs : {0.0, 0.4, kVdd})
                EXPECT_EQ(law.current(g, vgs, 0.0), 0.0);
}
