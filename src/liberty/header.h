#pragma once

#include "timing/waveform.h"

#include <map>
#include <string>

namespace ec::liberty {

// Simple attributes of a library group up to its first cell, text as written ("50", "1pW").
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

}  // namespace ec::liberty
