#pragma once

#include "parasitics/rc_network.h"
#include "timing/waveform.h"

#include <string>
#include <vector>

namespace ec::parasitics {

// Driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., in amperes per volt at the driver.
// One R into a capacitor C gives y1 = C, y2 = -R C^2 and y3 = R^2 C^3.
struct Admittance {
    double y1 = 0.0;  // F
    double y2 = 0.0;  // F s
    double y3 = 0.0;  // F s^2
};

// Transfer function from the driving point, H(s) = 1 + m1 s + m2 s^2 + ..., so m1 is minus the
// Elmore delay.
struct SinkMoments {
    std::string pin;
    double m1 = 0.0;  // s
    double m2 = 0.0;  // s^2
};

struct NetMoments {
    Admittance admittance;
    std::vector<SinkMoments> sinks;
    bool tree = false;  // from the pass over a tree rather than the sparse solve
};

enum class Solve { Automatic, Matrix };

// A tree goes through one pass from the leaves. A loop or a capacitor between two nodes of the net
// takes the sparse solve, which Solve::Matrix also forces.
NetMoments computeMoments(const RcNetwork& network, Solve solve = Solve::Automatic);

// Relative amount by which C1 may fall below zero and still be read as zero. C1 is the difference
// of two nearly equal terms when all of a net's capacitance sits behind one resistor.
constexpr double kRoundoffC1 = 1e-12;

// The π of O'Brien and Savarino: C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3. With y2 = 0 the
// net is lumped into C1. A π with a negative element is an error headed by `origin`.
timing::PiLoad piModel(const Admittance& admittance, const std::string& origin);

}  // namespace ec::parasitics
