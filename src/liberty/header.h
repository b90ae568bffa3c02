#pragma once

#include "timing/waveform.h"

#include <map>
#include <string>

namespace ec::liberty {

// Simple and complex attributes of a library group up to its first cell, text as written
// ("50", "1pW", "1,pf").
struct KitHeader {
    std::string libraryName;
    std::map<std::string, std::string> attributes;
    timing::Thresholds thresholds;   // fractions of the supply
};

// The kit's library of the same process: typ_1p20V_25C for tt, fast_1p32V_m40C for ff,
// slow_1p08V_125C for ss.
std::string kitLibraryPath(const std::string& process);

KitHeader parseKitHeader(const std::string& text, const std::string& sourceName);
KitHeader readKitHeader(const std::string& path);

// Error unless the kit's units are the writer's (ns, V, uA, pW, kohm, pF).
void requireWriterUnits(const KitHeader& header);

}  // namespace ec::liberty
