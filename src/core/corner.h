#pragma once

#include <string>
#include <vector>

namespace ec {

struct Corner {
    std::string name;       // tt_1p20V_27C
    std::string process;    // tt, ff, ss
    double vdd = 0.0;       // V
    double temperature = 0; // C
    std::string kitTable;   // typ_1p20V_25C, or empty where the kit ships none
    std::string section() const { return "mos_" + process; }
};

const std::vector<Corner>& allCorners();
const Corner& findCorner(const std::string& name);
const Corner& defaultCorner();

// The model's own validity range for temperature.
constexpr double kModelMinTemperature = -40.0;
constexpr double kModelMaxTemperature = 125.0;

}  // namespace ec
