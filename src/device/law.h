#pragma once

#include <map>
#include <string>

namespace ec::device {

enum class Type { Nmos, Pmos };

// Drawn geometry of one device or stack, in metres. Finger width is width / fingers.
struct Geometry {
    double width = 0.0;
    double length = 0.0;
    int fingers = 1;
};

// Length at which vth and sigma hold as written; other lengths shift them by the length terms.
constexpr double kReferenceLength = 0.13e-6;
// Finger width at which vth and sigma hold as written; narrower fingers shift them by the width terms.
constexpr double kReferenceWidth = 1.0e-6;

struct SizedLaw;

// Fitted nth-power law with a threshold that moves with Vds (DIBL) and with length. The overdrive
// passes through a softplus of width `moderateWidth`, which is the moderate-inversion term: it
// leaves the power law within 1% from about Vth + 0.3 V up and turns exponential below threshold.
// Vdsat takes the same softplus overdrive, so it has no kink near threshold.
// The linear region uses the smooth saturation t = r / (1 + r^shape)^(1/shape) of r = Vds / Vdsat.
// Part of the high-field bending, thetaLateral, grows with t, because velocity saturation acts
// through the lateral field and is absent at Vds = 0.
// Three terms stand for the held-on devices of a stack, and the fit uses them for single devices
// too: a series resistance that moves the saturation voltage, a ceiling on the saturation current,
// and a shield that stops the drain voltage seen by DIBL and lambda from following Vds.
// Magnitudes only, so one set of code serves NMOS and PMOS.
struct CurrentLaw {
    double vth = 0.4;      // V
    double b = 1e-4;       // A/V^n for a square device
    double n = 1.3;
    double k = 0.5;        // V^(1-m)
    double m = 0.6;
    double lambda = 0.0;   // 1/V
    double dw = 0.0;       // m, per finger
    double dl = 0.0;       // m
    double sigma = 0.0;    // threshold drop per volt of Vds at the reference length

    double vthLength = 0.0;      // V, threshold shift times (1 - Lref/L)
    double sigmaLength = 0.0;    // DIBL change times (1 - Lref/L)
    double lambdaLength = 0.0;   // 1/V, lambda change times (1 - Lref/L)
    double nLength = 0.0;        // exponent change times (1 - Lref/L)
    double dwLength = 0.0;       // m, width loss change times (1 - Lref/L)
    double vthWidth = 0.0;       // V, threshold shift times (Wref/Wf - 1)
    double sigmaWidth = 0.0;     // DIBL change times (Wref/Wf - 1)
    double sigmaDrain = 0.0;     // 1/V, DIBL change per volt of Vds
    double theta = 0.0;          // 1/V, high-field bending of the saturation current
    double thetaLateral = 0.0;   // 1/V, the part of theta that fades with t toward Vds = 0
    double thetaLateralLength = 0.0;   // 1/V, thetaLateral change times (1 - Lref/L)
    double kappa = 0.0;          // 1/V, bending of Vdsat = K Vov^m / (1 + kappa Vov)
    double shape = 2.0;          // sharpness of the linear to saturation transition
    double moderateWidth = 0.05; // V, softplus width of the overdrive

    double series = 0.0;            // V^(1-n), series resistance times B (Wf - dW') ng / (L - dL)
    double seriesLength = 0.0;      // log of the series change per (1 - Lref/L)
    double seriesWidth = 0.0;       // log of the series change per (Wref/Wf - 1)
    double ceilingInverse = 0.0;    // 1/V^n, the reciprocal of the ceiling current over B (Wf - dW') ng / (L - dL)
    double ceilingLength = 0.0;     // log of the ceilingInverse change per (1 - Lref/L)
    double ceilingSlope = 0.0;      // 1/V, growth of the ceiling with Vds
    double ceilingSharpness = 2.0;  // sharpness of the ceiling
    double shield = 0.0;            // 1/V, reciprocal of the drain voltage where DIBL and lambda stop

    // Drain current magnitude in A for |Vgs| and |Vds| >= 0.
    double current(const Geometry& geometry, double vgs, double vds) const;
    // Vdsat at the overdrive that the threshold has at Vds = Vdsat.
    double saturationVoltage(const Geometry& geometry, double vgs) const;
    double threshold(const Geometry& geometry, double vds) const;
    // The law with the geometry's terms folded in, for many evaluations on one device.
    SizedLaw at(const Geometry& geometry) const;

    double effectiveOverdrive(double overdrive) const;
    double exponent(const Geometry& geometry) const;
    double outputSlope(const Geometry& geometry) const;
    double widthLoss(const Geometry& geometry) const;
    double sigmaAt(const Geometry& geometry) const;
    double lateralAt(const Geometry& geometry) const;
    double seriesAt(const Geometry& geometry) const;
    double ceilingAt(const Geometry& geometry) const;
};

// Slopes of Id with respect to the constants of a SizedLaw, in A per unit of each.
struct SizedSlopes {
    double thresholdZero = 0.0;
    double sigma = 0.0;
    double sigmaDrain = 0.0;
    double scale = 0.0;
    double exponent = 0.0;
    double outputSlope = 0.0;
    double k = 0.0;
    double m = 0.0;
    double kappa = 0.0;
    double theta = 0.0;
    double thetaLateral = 0.0;
    double shape = 0.0;
    double moderateWidth = 0.0;
    double series = 0.0;
    double ceilingInverse = 0.0;
    double ceilingSlope = 0.0;
    double ceilingSharpness = 0.0;
    double shield = 0.0;
};

// CurrentLaw with one geometry folded into its constants. CurrentLaw evaluates through it.
struct SizedLaw {
    double thresholdZero = 0.0;   // V, threshold at Vds = 0
    double sigma = 0.0;           // V/V, DIBL with the length and width terms
    double sigmaDrain = 0.0;      // 1/V
    double scale = 0.0;           // A/V^n, B (Wf - dW) ng / (L - dL)
    double exponent = 0.0;
    double outputSlope = 0.0;     // 1/V
    double k = 0.0;
    double inverseK = 0.0;
    double m = 0.0;
    double kappa = 0.0;
    double theta = 0.0;
    double thetaLateral = 0.0;    // 1/V
    double shape = 0.0;
    double inverseShape = 0.0;
    double moderateWidth = 0.0;   // V
    double inverseWidth = 0.0;    // 1/V
    double series = 0.0;          // V^(1-n), with the length and width terms
    double ceilingInverse = 0.0;  // 1/V^n, with the length term
    double ceilingSlope = 0.0;    // 1/V
    double ceilingSharpness = 2.0;
    double shield = 0.0;          // 1/V

    // Drain current magnitude in A for Vds >= 0.
    double current(double vgs, double vds) const;
    // The same current with its slopes by gate and drain voltage in A/V, for the stage solver.
    double current(double vgs, double vds, double& slopeGate, double& slopeDrain) const;
    // The same current with its slopes by the law's constants, for the fit's Jacobian.
    double current(double vgs, double vds, SizedSlopes& slopes) const;
    double saturationVoltage(double vgs) const;
    double threshold(double vds) const
    {
        double seen = shieldedDrain(vds);
        return thresholdZero - (sigma + sigmaDrain * seen) * seen;
    }
    // The drain voltage that DIBL and lambda see, Vds / (1 + (shield Vds)^shape)^(1/shape).
    double shieldedDrain(double vds) const;
};

// Charge-equivalent capacitances over a full swing.
struct CapacitanceModel {
    double gatePerArea = 0.0;             // F/m^2
    double gatePerWidth = 0.0;            // F/m, both overlaps and fringe with drain and source tied
    double overlapPerWidth = 0.0;         // F/m, gate to drain (Miller)
    double millerPerArea = 0.0;           // F/m^2, channel share of gate to drain in saturation
    double junctionPerArea = 0.0;         // F/m^2, applied to ad and as
    double junctionPerPerimeter = 0.0;    // F/m, applied to pd and ps
    double drainPerArea = 0.0;            // F/m^2 of W L, drain to bulk through the off channel
};

// Gate to drain, source and bulk tied, over a full swing.
double gateCapacitance(const CapacitanceModel& model, const Geometry& geometry);
// Gate to drain with the drain at the far rail (Miller).
double millerCapacitance(const CapacitanceModel& model, const Geometry& geometry);
// Drain to bulk with the gate off, for the drain's own area and perimeter.
double junctionCapacitance(const CapacitanceModel& model, const Geometry& geometry, double area, double perimeter);

struct DeviceKind {
    std::string name;   // nmos, pmos, nmos2_1
    Type type = Type::Nmos;
    CurrentLaw law;
    CapacitanceModel capacitance;
};

// Floor of Veff in the behavioural source. Its nodes start at 0 V, where a negative power of Veff
// would stop ngspice. The laws fitted at the nine corners keep Veff above 4e-6 V at Vgs = 0, so the
// floor changes no current of a sweep.
constexpr double kBehaviouralFloor = 1e-9;

// The same law as ngspice lines of the magnitudes `vgs` and `vds`, which are expressions
// themselves (for example "v(g,s)"). Behavioural voltage sources hold the overdrive, Veff, r and
// t on nodes of their own, and the shielded drain voltage and the ceiling's share where a stack
// has them, because ngspice differentiates every copy of a repeated subexpression,
// and the current source b<tag> runs from `drain` to `source`. Every element and node name carries
// `tag`, so two instances in one deck do not clash. The geometry is folded into the constants.
std::string behaviouralSource(const CurrentLaw& law, const Geometry& geometry, const std::string& tag,
                              const std::string& drain, const std::string& source,
                              const std::string& vgs, const std::string& vds);

}  // namespace ec::device
