#include "device/law.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace ec::device;

namespace {

CurrentLaw sampleLaw()
{
    CurrentLaw law;
    law.vth = 0.45;
    law.b = 2e-4;
    law.n = 1.9;
    law.k = 0.3;
    law.m = 0.7;
    law.kappa = -0.3;
    law.lambda = 0.05;
    law.dw = 0.04e-6;
    law.dl = -0.05e-6;
    law.sigma = 0.06;
    law.sigmaDrain = -0.01;
    law.vthLength = -0.2;
    law.theta = 1.2;
    law.thetaLateral = 0.7;
    law.thetaLateralLength = -0.5;
    law.shape = 1.85;
    law.moderateWidth = 0.09;
    return law;
}

// The same with every stack term in use
CurrentLaw stackLaw()
{
    CurrentLaw law = sampleLaw();
    law.n = 2.6;
    law.series = 1.8;
    law.seriesLength = 0.2;
    law.seriesWidth = -0.1;
    law.ceilingInverse = 6.0;
    law.ceilingLength = 0.3;
    law.ceilingSlope = 0.12;
    law.ceilingSharpness = 1.7;
    law.shield = 1.5;
    return law;
}

}  // namespace

// The solver's conductance and input coupling come from these slopes, so they are compared with
// central differences of the plain current over sub-threshold, moderate and strong inversion.
TEST(DeviceLawSlopes, MatchCentralDifferences)
{
    for (const CurrentLaw& law : {sampleLaw(), stackLaw()}) {
        for (const Geometry& geometry : {Geometry{0.74e-6, 0.13e-6, 1}, Geometry{2.0e-6, 0.26e-6, 2}}) {
            SizedLaw sized = law.at(geometry);
            for (double vgs : {0.1, 0.35, 0.45, 0.6, 0.9, 1.3})
                for (double vds : {0.005, 0.05, 0.2, 0.6, 1.2}) {
                    double slopeGate = 0.0, slopeDrain = 0.0;
                    double value = sized.current(vgs, vds, slopeGate, slopeDrain);
                    EXPECT_NEAR(value, sized.current(vgs, vds), 1e-14 * value) << vgs << " " << vds;

                    double h = 1e-6;
                    double gate = (sized.current(vgs + h, vds) - sized.current(vgs - h, vds)) / (2 * h);
                    double drain = (sized.current(vgs, vds + h) - sized.current(vgs, vds - h)) / (2 * h);
                    EXPECT_NEAR(slopeGate, gate, 1e-6 * std::abs(gate) + 1e-15) << vgs << " " << vds;
                    EXPECT_NEAR(slopeDrain, drain, 1e-6 * std::abs(drain) + 1e-15) << vgs << " " << vds;
                }
        }
    }
}

// At Vds = 0 the current is 0 and its drain slope is the limit of Id / Vds.
TEST(DeviceLawSlopes, DrainSlopeAtZeroIsTheLimit)
{
    for (const CurrentLaw& law : {sampleLaw(), stackLaw()}) {
        SizedLaw sized = law.at({0.74e-6, 0.13e-6, 1});
        for (double vgs : {0.3, 0.8, 1.2}) {
            double slopeGate = 1.0, slopeDrain = 0.0;
            EXPECT_EQ(sized.current(vgs, 0.0, slopeGate, slopeDrain), 0.0);
            EXPECT_EQ(slopeGate, 0.0);
            double tiny = 1e-9;
            EXPECT_NEAR(slopeDrain, sized.current(vgs, tiny) / tiny, 1e-6 * slopeDrain);
        }
    }
}
