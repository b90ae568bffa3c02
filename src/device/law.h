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

// Fitted nth-power law with a moderate-inversion term below Vth + 0.1 V. Magnitudes only,
// so one set of code serves NMOS and PMOS.
struct CurrentLaw {
    double vth = 0.4;      // V
    double b = 1e-4;       // A/V^n for a square device
    double n = 1.3;
    double k = 0.5;        // V^(1-m)
    double m = 0.6;
    double lambda = 0.0;   // 1/V
    double dw = 0.0;       // m, per finger
    double dl = 0.0;       // m
    double sigma = 0.0;    // threshold drop per volt of Vds

    // Drain current magnitude in A for |Vgs| and |Vds| >= 0.
    double current(const Geometry& geometry, double vgs, double vds) const;
    double saturationVoltage(const Geometry& geometry, double vgs) const;
    double threshold(const Geometry& geometry, double vds) const;
};

// Charge-equivalent capacitances over a full swing.
struct CapacitanceModel {
    double gatePerArea = 0.0;             // F/m^2
    double overlapPerWidth = 0.0;         // F/m, gate to drain (Miller)
    double junctionPerArea = 0.0;         // F/m^2, applied to ad and as
    double junctionPerPerimeter = 0.0;    // F/m, applied to pd and ps
};

struct DeviceKind {
    std::string name;   // nmos, pmos; stacks later
    Type type = Type::Nmos;
    CurrentLaw law;
    CapacitanceModel capacitance;
};

}  // namespace ec::device
