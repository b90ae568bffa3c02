#pragma once

#include "timing/waveform.h"

namespace ec::timing::detail {

// One stage written for a falling output. A rising output is mirrored (every voltage taken from VDD),
// so the opening device always pulls node 1 from VDD toward 0 while the input rises from 0.
struct StageEquations {
    device::SizedLaw opening;  // threshold already shifted by dvth
    double kdrive = 1.0;
    device::SizedLaw closing;
    double vdd = 0.0;
    double capacitance = 0.0;  // C1 + kout Cout + km Cm
    double miller = 0.0;       // km Cm
    double r = 0.0;
    double c2 = 0.0;
    bool mirrored = false;
    Pwl input;  // in the mirrored frame

    bool lumped() const { return r <= 0.0 || c2 <= 0.0; }
    double lumpedCapacitance() const { return r <= 0.0 ? capacitance + c2 : capacitance; }

    double openingCurrent(double vin, double v1) const;  // out of node 1
    double closingCurrent(double vin, double v1) const;  // into node 1

    // Both currents with the derivatives that the solver's pieces need.
    struct Currents {
        double closing = 0.0;             // into node 1
        double opening = 0.0;             // out of node 1
        double conductance = 0.0;         // -d(closing - opening)/dv1
        double closingConductance = 0.0;  // -d(closing)/dv1
        double inputSlope = 0.0;          // d(closing - opening)/dvin
        double closingInputSlope = 0.0;   // d(closing)/dvin
        double net() const { return closing - opening; }
    };
    Currents currents(double vin, double v1) const;
    double netCurrent(double vin, double v1) const
    {
        return closingCurrent(vin, v1) - openingCurrent(vin, v1);
    }

    double frame(double v) const { return mirrored ? vdd - v : v; }

    // Charge of an input step at the first point, shared by node 1 (and C2 when R is 0).
    double initialJump() const;
};

StageEquations makeEquations(const cell::SwitchingPair& pair, Edge outputEdge, const Pwl& input,
                             const PiLoad& load, const Factors& factors);

// Input slope of the segment that holds [time, time + tiny]; 0 outside the waveform.
double slopeAfter(const Pwl& waveform, double time);

void checkWaveform(const Pwl& waveform, const std::string& what);

}  // namespace ec::timing::detail
