#pragma once

#include "cell/stage.h"

#include <string>
#include <vector>

namespace ec::timing {

enum class Edge { Rise, Fall };

// Piecewise-linear waveform, times strictly increasing. Held constant outside its points.
struct Pwl {
    std::vector<double> t;
    std::vector<double> v;

    double at(double time) const;
    // First time the waveform crosses `level` in the given direction; Error if it never does.
    double crossing(double level, Edge direction) const;
};

struct PiLoad {
    double c1 = 0.0;  // F at the driving point
    double r = 0.0;   // ohm
    double c2 = 0.0;  // F at the far node
};

// Per-arc calibration factors; 1, 1, 1, 0 is the bare closed form.
struct Factors {
    double kdrive = 1.0;
    double km = 1.0;
    double kout = 1.0;
    double dvth = 0.0;  // V, added to the opening device's threshold
};

// Liberty thresholds as fractions of the supply.
struct Thresholds {
    double inputRise = 0.5, inputFall = 0.5;
    double outputRise = 0.5, outputFall = 0.5;
    double slewLowerRise = 0.2, slewLowerFall = 0.2;
    double slewUpperRise = 0.8, slewUpperFall = 0.8;
    double slewDerate = 1.0;
};

struct StageResponse {
    Pwl driving;                 // v1(t)
    Pwl far;                     // v2(t)
    std::vector<std::string> regions;  // region names in the order they occurred
    std::vector<double> regionStarts;  // s, when each of those regions began
    double shortCircuitCharge = 0.0;   // C, through the closing device
};

struct ArcTiming {
    double delayDriving = 0.0, slewDriving = 0.0;
    double delayFar = 0.0, slewFar = 0.0;
};

// Input ramp for a Liberty slew index. The ramp spans the full swing in slew * derate / (upper - lower),
// so 10 ps at 20-80% and derate 1 gives 16.7 ps. A slew of 0 gives a step, a single point at the final level.
Pwl rampInput(double slew, Edge inputEdge, double vdd, const Thresholds& thresholds, double start = 0.0);

// What a solve marks and where it ends. Each waveform gets a point of its own wherever it passes
// one of `levels` (fractions of VDD), so a threshold crossing read from it is the closed form's own.
struct SolveOptions {
    std::vector<double> levels = {0.1, 0.2, 0.5, 0.8, 0.9};
    // Largest change of a piece at either node, as a fraction of VDD. A point is kept at every
    // piece end and middle, so this sets how closely the waveform follows the closed form between
    // the marked levels.
    double pieceStep = 0.1;
    // End once the input has settled and both nodes are past every level, rather than within
    // 0.1% of the rail.
    bool stopAfterLevels = false;
    // Without the short-circuit charge, its error does not limit the pieces, and the response
    // holds NaN for it.
    bool charge = true;
};

// Just the output thresholds of a library, and the solve ends after them. The waveform between
// the levels is coarser, and no short-circuit charge is computed.
SolveOptions measurementOptions(const Thresholds& thresholds);

// Closed-form driving-point and far-node response of one stage to a piecewise-linear input.
// The stage is inverting and starts at rest with its input at the opposite rail, so an input whose
// first point is elsewhere steps there at that point. Both waveforms end when v1 and v2 are within
// 0.1% of the final rail.
StageResponse solveStage(const cell::SwitchingPair& pair, Edge outputEdge, const Pwl& input,
                         const PiLoad& load, const Factors& factors, const SolveOptions& options = {});

// Delay from the input's threshold crossing to the output's, and the output slew as Liberty states it
// (the measured threshold-to-threshold time divided by the derate). An input that starts past its
// threshold is taken as a step at its first point.
ArcTiming measureArc(const Pwl& input, Edge inputEdge, const StageResponse& response,
                     Edge outputEdge, double vdd, const Thresholds& thresholds);

}  // namespace ec::timing
