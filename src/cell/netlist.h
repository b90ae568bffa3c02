#pragma once

#include <string>
#include <vector>

namespace ec::cell {

// One MOS instance of a cell subcircuit. Lengths in metres, areas in square metres.
struct Device {
    std::string name;
    std::string drain, gate, source, bulk;
    std::string model;
    double w = 0.0, l = 0.0;
    int ng = 1;
    double ad = 0.0, as = 0.0, pd = 0.0, ps = 0.0;
    int m = 1;
    int line = 0;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::string text;         // from .subckt to .ends, exactly as in the source
    std::string sourceName;   // file the text came from
    int firstLine = 0;
};

// Reads subcircuit `cellName` from SPICE text. `sourceName` only labels errors and the result.
Subcircuit parseSubcircuit(const std::string& text, const std::string& cellName,
                           const std::string& sourceName);
Subcircuit readSubcircuit(const std::string& path, const std::string& cellName);

// $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/<relative>; Error when PDK_ROOT is not set.
std::string kitStdcellPath(const std::string& relative);

// The six cells the calculator covers.
const std::vector<std::string>& coveredCells();

// "nmos" or "pmos" for the kit's device models; Error for any other model.
std::string deviceKindName(const std::string& model);

}  // namespace ec::cell
