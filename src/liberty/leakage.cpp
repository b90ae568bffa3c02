#include "liberty/leakage.h"

#include "cell/reduce.h"
#include "core/error.h"
#include "core/text.h"

#include <algorithm>

namespace ec::liberty {

namespace {

// Share of a state's power that current lost through no source may account for.
constexpr double kShuntShare = 0.01;

std::string node(const std::string& port)
{
    return toLower(port);
}

}  // namespace

std::vector<LeakageState> leakageStates(const std::vector<std::string>& inputs)
{
    if (inputs.empty() || inputs.size() > 12)
        throw Error("leakage: cannot enumerate " + std::to_string(inputs.size()) + " inputs");
    std::vector<LeakageState> states;
    for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
        LeakageState state;
        for (size_t i = 0; i < inputs.size(); ++i) {
            bool high = (code >> (inputs.size() - 1 - i)) & 1u;
            state.inputs[inputs[i]] = high;
            state.label += (i ? "_" : "") + inputs[i] + (high ? "1" : "0");
        }
        state.when = cell::whenCondition(state.inputs);
        states.push_back(state);
    }
    return states;
}

std::map<std::string, std::string> leakageFields(const cell::Subcircuit& netlist,
                                                 const std::vector<std::string>& inputs,
                                                 const LeakageState& state, const Corner& corner)
{
    std::string sources, power, currents, ports;
    for (const std::string& input : inputs) {
        auto level = state.inputs.find(input);
        if (level == state.inputs.end())
            throw Error("leakage: state " + state.label + " has no value for " + input);
        if (std::find(netlist.ports.begin(), netlist.ports.end(), input) == netlist.ports.end())
            throw Error("leakage: " + netlist.name + " has no port " + input);
        std::string source = "vin_" + node(input);
        sources += source + " " + node(input) + " 0 " + (level->second ? formatNumber(corner.vdd) : "0") + "\n";
        power += " + v(" + node(input) + ")*i(" + source + ")";
        currents += " + i(" + source + ")";
    }
    if (state.inputs.size() != inputs.size())
        throw Error("leakage: state " + state.label + " sets a pin that is not an input");
    for (const std::string& port : netlist.ports)
        ports += (ports.empty() ? "" : " ") + node(port);

    return {
        {"section", corner.section()},
        {"temperature", formatNumber(corner.temperature)},
        {"netlist", netlist.text},
        {"vdd", formatNumber(corner.vdd)},
        {"input_sources", sources},
        {"ports", ports},
        {"cell", netlist.name},
        {"input_power", power},
        {"input_currents", currents},
    };
}

std::vector<spice::Deck> leakageDecks(const cell::Subcircuit& netlist, const std::vector<std::string>& inputs,
                                      const Corner& corner)
{
    std::vector<spice::Deck> decks;
    for (const LeakageState& state : leakageStates(inputs)) {
        spice::Deck deck;
        deck.name = "leakage_" + netlist.name + "_" + corner.name + "_" + state.label;
        deck.text = spice::render("leakage_op", leakageFields(netlist, inputs, state, corner));
        deck.results = {"leakage_power", "shunt_power"};
        deck.expectedCpuSeconds = 2.0;
        decks.push_back(deck);
    }
    return decks;
}

CellLeakage collectLeakage(const std::vector<LeakageState>& states, const std::vector<spice::DeckResult>& results)
{
    if (states.size() != results.size() || states.empty())
        throw Error("leakage: " + std::to_string(results.size()) + " results for " +
                    std::to_string(states.size()) + " states");
    CellLeakage leakage;
    for (size_t i = 0; i < states.size(); ++i) {
        double power = results[i].value("leakage_power");
        if (!(power > 0))
            throw Error("leakage: deck " + results[i].name + " gives a power of " + formatNumber(power) + " W");

        // A converged operating point leaves about 1e-16 A unbalanced, while gmin left in by a
        // fallback takes pA at every node.
        double shunt = results[i].value("shunt_power");
        if (!(shunt <= kShuntShare * power))
            throw Error("leakage: deck " + results[i].name + " loses current through no source, up to " +
                        formatNumber(shunt) + " W against " + formatNumber(power) +
                        " W of leakage (gmin left in a fallback operating point?)");
        leakage.states.push_back({states[i].when, power});
        leakage.average += power / static_cast<double>(states.size());
    }
    return leakage;
}

}  // namespace ec::liberty
