#pragma once

#include "parasitics/spef.h"

#include <map>
#include <string>
#include <vector>

namespace ec::parasitics {

struct Branch {
    int a = 0;
    int b = 0;
    double value = 0.0;  // ohms or farads
};

// A net's resistors and capacitors on merged nodes, with node 0 at the driver pin.
struct RcNetwork {
    std::string origin;                 // file, line and net, to head every message
    std::vector<std::string> nodes;     // a SPEF name for each merged node
    std::vector<double> grounded;       // F at each node, coupling capacitance included
    std::vector<Branch> resistors;      // none below spice::kMergeOhms
    std::vector<Branch> capacitors;     // between two nodes of the net
    std::vector<std::string> sinks;
    std::vector<int> sinkNodes;
    std::map<std::string, int> nodeOf;  // every SPEF node of the net
};

// Resistors below spice::kMergeOhms merge their nodes, as in every deck we write. A net without
// any resistor is lumped at its driver. Otherwise every node must reach the driver through
// resistors, or the net is an error.
RcNetwork buildNetwork(const Net& net);

}  // namespace ec::parasitics
