#pragma once

#include "core/corner.h"
#include "spice/runner.h"
#include "timing/waveform.h"

#include <map>
#include <string>
#include <vector>

namespace ec::timing {

// One point of an arc transient: input slew (Liberty, 20-80 derated) and the load at the output.
struct ArcPoint {
    double slew = 0.0;
    PiLoad load;
};

// What ngspice measured at one point. The far node is measured only for pi loads.
struct ArcMeasurement {
    double delayDriving = 0.0, slewDriving = 0.0;
    bool hasFar = false;
    double delayFar = 0.0, slewFar = 0.0;
};

struct ArcSetup {
    std::string cell;                     // sg13g2_inv_1
    std::string netlist;                  // subcircuit text to inline
    std::vector<std::string> ports;       // subcircuit port order
    std::string inputPin;
    std::string outputPin;
    std::map<std::string, bool> sidePins; // held levels of the other inputs
    Edge inputEdge = Edge::Rise;
    Edge outputEdge = Edge::Fall;
    Corner corner;
    Thresholds thresholds;
};

// Longest time step a point may take: a fiftieth of its fastest edge, estimated from the input
// ramp and a pessimistic 10 kOhm drive into the whole load.
double maxTimeStep(const ArcPoint& point, Edge inputEdge, const Thresholds& thresholds, double stepScale = 1.0);

// The breakpoint that ends a point's transient once `node` is halfway from the output edge's last
// measured level to its rail. settleTime is a bound far past the edge, and the steps after the
// crossings were most of a π point's run.
std::string stopLine(const ArcSetup& setup, const std::string& node);

// Decks for the points, lumped points (R below the merge value) and pi points apart, at most
// `pointsPerDeck` points each. The returned index maps each deck's k-th point to `points`.
std::vector<spice::Deck> arcDecks(const ArcSetup& setup, const std::vector<ArcPoint>& points,
                                  std::vector<std::vector<size_t>>& pointIndex,
                                  size_t pointsPerDeck = 24, double stepScale = 1.0);

// One deck for one point whose load is `loadText`, the literal lines of a subcircuit `loadName`
// with the port out, and far after it for a π load. The setup's netlist is simulated as it is.
spice::Deck referenceDeck(const ArcSetup& setup, const ArcPoint& point, const std::string& loadText,
                          const std::string& loadName, const std::string& name);

// The operating point before the edge, with the input at its starting level and no load, printing
// the level of each of `nets` inside the cell as rest0, rest1 and so on, in V.
spice::Deck restDeck(const ArcSetup& setup, const std::vector<std::string>& nets, const std::string& name);

// Reads the measurements back; a point of a failed deck is an Error naming the deck.
std::vector<ArcMeasurement> arcMeasurements(const std::vector<spice::Deck>& decks,
                                            const std::vector<spice::DeckResult>& results,
                                            const std::vector<std::vector<size_t>>& pointIndex,
                                            size_t pointCount, const Thresholds& thresholds);

}  // namespace ec::timing
