#pragma once

#include <string>

namespace ec::liberty {

// Placement size of one macro, in um.
struct MacroSize {
    double width = 0.0;
    double height = 0.0;
    double area() const { return width * height; }
};

std::string kitLefPath();
MacroSize parseMacroSize(const std::string& lefText, const std::string& macro, const std::string& sourceName);
MacroSize readMacroSize(const std::string& lefPath, const std::string& macro);

}  // namespace ec::liberty
