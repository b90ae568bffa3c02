#pragma once

#include "liberty/grid.h"
#include "timing/waveform.h"

#include <string>
#include <vector>

namespace ec::liberty {

// Plain data of one library, in SI units (s, F, W) except area (um^2). The writer converts to
// the library's ns, pF and pW.
struct ArcData {
    std::string relatedPin;
    std::string timingSense;        // positive_unate, negative_unate or non_unate
    std::string when, sdfCond;      // both empty for the unconditional arc
    Table cellRise, cellFall, riseTransition, fallTransition;
};

struct LeakageData {
    std::string when;
    double power = 0.0;   // W
};

struct PinData {
    std::string name;
    bool output = false;
    double capacitance = 0.0;                            // F, inputs
    double riseCapacitance = 0.0, fallCapacitance = 0.0; // F, written when both are set
    std::string function;                                // outputs
    double maxCapacitance = 0.0;                         // F, outputs, written when set
    std::vector<ArcData> timing;                         // outputs
};

struct CellData {
    std::string name;
    double area = 0.0;            // um^2
    double leakagePower = 0.0;    // W, cell_leakage_power
    std::vector<LeakageData> leakage;
    std::vector<PinData> pins;
};

struct LibraryData {
    std::string corner;
    std::string name;             // library name, extractcalc_<corner> when empty
    double process = 1.0;
    double voltage = 0.0;         // V
    double temperature = 0.0;     // C
    timing::Thresholds thresholds;
    double maxTransition = 2.6e-9;   // s, default_max_transition
    std::vector<CellData> cells;
};

// The Liberty text of `library`. Error for a table that is not rectangular, an index that does
// not increase, a value that is not finite, or an unknown timing sense.
std::string writeLibrary(const LibraryData& library);

}  // namespace ec::liberty
