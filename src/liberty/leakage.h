#pragma once

#include "cell/netlist.h"
#include "core/corner.h"
#include "liberty/writer.h"
#include "spice/runner.h"

#include <map>
#include <string>
#include <vector>

namespace ec::liberty {

// One static input vector of a cell.
struct LeakageState {
    std::map<std::string, bool> inputs;
    std::string when;    // Liberty condition over every input ("A&!B")
    std::string label;   // for deck names ("A1_B0")
};

// Every vector of `inputs`, in binary order with the first input most significant.
std::vector<LeakageState> leakageStates(const std::vector<std::string>& inputs);

// Fields of spice/leakage_op.sp for one state. The netlist text is inlined.
std::map<std::string, std::string> leakageFields(const cell::Subcircuit& netlist,
                                                 const std::vector<std::string>& inputs,
                                                 const LeakageState& state, const Corner& corner);

// One operating-point deck per state; each prints leakage_power in W, the power every source
// delivers, and shunt_power, VDD times the current that returns through no source.
std::vector<spice::Deck> leakageDecks(const cell::Subcircuit& netlist, const std::vector<std::string>& inputs,
                                      const Corner& corner);

struct CellLeakage {
    std::vector<LeakageData> states;
    double average = 0.0;   // W, the cell_leakage_power
};

// Results of leakageDecks in the same order. A failed deck, a negative power or a shunt_power
// above 1% of the state's power is an Error.
CellLeakage collectLeakage(const std::vector<LeakageState>& states,
                           const std::vector<spice::DeckResult>& results);

}  // namespace ec::liberty
