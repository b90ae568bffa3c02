#pragma once

#include <map>
#include <string>
#include <vector>

namespace ec::spice {

// One resistor or capacitor. The first letter of the name (R or C) gives the kind.
struct NetworkElement {
    std::string name;
    std::string a;
    std::string b;
    double value = 0.0;  // ohms or farads
};

struct MergedNetwork {
    std::vector<std::string> lines;            // SPICE element lines
    std::map<std::string, std::string> node;   // every input node to the node it became
};

// Drops every resistor below kMergeOhms and merges its two nodes. A node in `keep` (and ground "0")
// stays the name of its merged group. When a short joins two kept nodes, both stay and a 0 V source
// named after the resistor ties them, so either can still be probed.
MergedNetwork mergeShorts(const std::vector<NetworkElement>& elements, const std::vector<std::string>& keep);

// The element lines of mergeShorts.
std::vector<std::string> networkLines(const std::vector<NetworkElement>& elements,
                                      const std::vector<std::string>& keep);

}  // namespace ec::spice
