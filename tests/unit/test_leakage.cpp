#include "cell/netlist.h"
#include "core/corner.h"
#include "core/error.h"
#include "core/text.h"
#include "liberty/leakage.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>

using namespace ec;
using namespace ec::liberty;

namespace ec {
int runNetlists(const std::vector<std::string>& args);
}

TEST(Leakage, StatesAndFields)
{
    std::vector<LeakageState> states = leakageStates({"A", "B"});
    ASSERT_EQ(states.size(), 4u);
    EXPECT_EQ(states[1].when, "!A&B");
    EXPECT_EQ(states[2].label, "A1_B0");
    EXPECT_THROW(leakageStates({}), Error);

    cell::Subcircuit nand2 = cell::readSubcircuit(cell::kitStdcellPath("spice/sg13g2_stdcell.spice"), "sg13g2_nand2_2");
    auto fields = leakageFields(nand2, {"A", "B"}, states[2], findCorner("ss_1p08V_125C"));
    EXPECT_EQ(fields.at("section"), "mos_ss");
    EXPECT_EQ(fields.at("temperature"), "125");
    EXPECT_EQ(fields.at("input_sources"), "vin_a a 0 1.08\nvin_b b 0 0\n");
    EXPECT_EQ(fields.at("ports"), "y a b vdd vss");
    EXPECT_EQ(fields.at("netlist"), nand2.text);
    EXPECT_EQ(fields.at("input_power"), " + v(a)*i(vin_a) + v(b)*i(vin_b)");
    EXPECT_EQ(fields.at("input_currents"), " + i(vin_a) + i(vin_b)");
    EXPECT_THROW(leakageFields(nand2, {"A", "C"}, states[2], defaultCorner()), Error);
}

TEST(Leakage, ResultsMustBeComplete)
{
    std::vector<LeakageState> states = leakageStates({"A"});
    spice::DeckResult low{"low", true, false, "", {{"leakage_power", 40e-12}, {"shunt_power", 1e-16}}};
    spice::DeckResult high{"high", true, false, "", {{"leakage_power", 90e-12}, {"shunt_power", 0.0}}};
    CellLeakage leakage = collectLeakage(states, {low, high});
    EXPECT_DOUBLE_EQ(leakage.average, 65e-12);
    EXPECT_EQ(leakage.states[0].when, "!A");
    EXPECT_DOUBLE_EQ(leakage.states[1].power, 90e-12);

    spice::DeckResult failed{"failed", false, false, "ngspice exited with status 1", {}};
    EXPECT_THROW(collectLeakage(states, {low, failed}), Error);
    spice::DeckResult negative{"negative", true, false, "", {{"leakage_power", -1e-12}, {"shunt_power", 0.0}}};
    EXPECT_THROW(collectLeakage(states, {negative, high}), Error);
    EXPECT_THROW(collectLeakage(states, {low}), Error);
}

// VDD times the current lost through no source may reach 1% of the state's power.
TEST(Leakage, ShuntPowerBound)
{
    std::vector<LeakageState> states = leakageStates({"A"});
    auto result = [](const std::string& name, double power, double shunt) {
        return spice::DeckResult{name, true, false, "", {{"leakage_power", power}, {"shunt_power", shunt}}};
    };
    spice::DeckResult clean = result("clean", 50e-12, 1e-16);

    EXPECT_NO_THROW(collectLeakage(states, {result("under", 50e-12, 0.499e-12), clean}));
    EXPECT_THROW(collectLeakage(states, {result("past", 50e-12, 0.501e-12), clean}), Error);
    EXPECT_THROW(collectLeakage(states, {clean, result("past", 50e-12, 0.501e-12)}), Error);
    EXPECT_THROW(collectLeakage(states, {clean, result("nan", 50e-12, std::nan(""))}), Error);

    spice::DeckResult missing{"missing", true, false, "", {{"leakage_power", 50e-12}}};
    try {
        collectLeakage(states, {clean, missing});
        ADD_FAILURE() << "a deck without shunt_power was accepted";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("shunt_power"), std::string::npos) << error.what();
    }
}

// Runs ngspice on our netlist copies of inv_1 and nand2_2 at the default corner.
TEST(Leakage, OperatingPointsOnTheNetlistCopy)
{
    ASSERT_EQ(runNetlists({"--cells", "sg13g2_inv_1,sg13g2_nand2_2"}), 0);
    spice::RunnerOptions options;
    options.buildDir = "build/scratch/leakage";
    options.workers = 3;
    options.useCache = false;
    spice::Runner runner(options);

    for (const std::string& name : {"sg13g2_inv_1", "sg13g2_nand2_2"}) {
        cell::Subcircuit netlist = cell::readSubcircuit("build/netlists/" + name + ".spice", name);
        std::vector<std::string> inputs(netlist.ports.begin() + 1, netlist.ports.end() - 2);
        std::vector<spice::Deck> decks = leakageDecks(netlist, inputs, defaultCorner());
        ASSERT_EQ(decks.size(), 1u << inputs.size());
        EXPECT_TRUE(startsWith(decks[0].text, "* extractcalc leakage_op kit="));
        EXPECT_NE(decks[0].text.find(".lib cornerMOSlv.lib mos_tt"), std::string::npos);

        CellLeakage leakage = collectLeakage(leakageStates(inputs), runner.run(decks));
        for (const LeakageData& state : leakage.states) {
            std::printf("%s %s %.4g pW\n", name.c_str(), state.when.c_str(), state.power * 1e12);
            EXPECT_GT(state.power, 1e-12);
            EXPECT_LT(state.power, 10e-9);
        }
    }

    // a corner whose model section the kit does not have must fail
    cell::Subcircuit inv = cell::readSubcircuit("build/netlists/sg13g2_inv_1.spice", "sg13g2_inv_1");
    Corner nokit = defaultCorner();
    nokit.name = "nokit";
    nokit.process = "nokit";
    EXPECT_THROW(collectLeakage(leakageStates({"A"}), runner.run(leakageDecks(inv, {"A"}, nokit))), Error);
}

namespace {

// The cell's devices at top level with an ammeter on every terminal, so the power they take is
// summed from their own terminals, V times the current flowing in, and no source's share of a
// shunt to ground can enter it.
spice::Deck terminalPowerDeck(const cell::Subcircuit& netlist, const LeakageState& state, const Corner& corner)
{
    std::string text = "* " + netlist.name + " " + state.label + " from its device terminals\n";
    text += ".lib cornerMOSlv.lib " + corner.section() + "\n";
    text += ".temp " + formatNumber(corner.temperature) + "\n";
    text += ".option abstol=1e-15\n";
    text += "vvdd vdd 0 " + formatNumber(corner.vdd) + "\nvvss vss 0 0\n";
    for (const auto& [input, high] : state.inputs)
        text += "vin_" + toLower(input) + " " + toLower(input) + " 0 " + (high ? formatNumber(corner.vdd) : "0") + "\n";

    std::string power;
    for (const cell::Device& device : netlist.devices) {
        std::string name = toLower(device.name);
        std::vector<std::pair<std::string, std::string>> terminals = {
            {"d", device.drain}, {"g", device.gate}, {"s", device.source}, {"b", device.bulk}};
        std::string line = "x" + name;
        for (const auto& [terminal, net] : terminals) {
            std::string inner = name + "_" + terminal;
            line += " " + inner;
            text += "vam_" + inner + " " + toLower(net) + " " + inner + " 0\n";
            power += (power.empty() ? "" : " + ") + std::string("v(") + toLower(net) + ")*i(vam_" + inner + ")";
        }
        text += line + " " + device.model + " w=" + formatNumber(device.w) + " l=" + formatNumber(device.l) +
                " ng=" + std::to_string(device.ng) + " ad=" + formatNumber(device.ad) + " as=" +
                formatNumber(device.as) + " pd=" + formatNumber(device.pd) + " ps=" + formatNumber(device.ps) +
                " m=" + std::to_string(device.m) + "\n";
    }
    text += ".control\nset num_threads=1\nop\nlet terminal_power = " + power + "\nprint terminal_power\n.endc\n.end\n";

    spice::Deck deck;
    deck.name = "terminals_" + netlist.name + "_" + corner.name + "_" + state.label;
    deck.text = text;
    deck.results = {"terminal_power"};
    deck.expectedCpuSeconds = 2.0;
    return deck;
}

}  // namespace

// a21oi_1 with A1 high at ss_1p08V_m40C, where a deck whose operating point fell back to a
// transient kept gmin from every node to ground and gave 10.54 pW against 5.638 pW. The leakage
// deck must match the devices' own dissipation, which both agree on to a few ppm when converged.
TEST(Leakage, DeckAgainstDeviceTerminals)
{
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "the leakage runs need the kit";
    std::string buildDir = temporaryFolder("extractcalc-leakage");
    spice::RunnerOptions options;
    options.buildDir = buildDir;
    options.workers = 3;
    options.useCache = false;
    spice::Runner runner(options);

    cell::Subcircuit netlist = cell::readSubcircuit(cell::kitStdcellPath("spice/sg13g2_stdcell.spice"), "sg13g2_a21oi_1");
    std::vector<std::string> inputs = {"A1", "A2", "B1"};
    Corner corner = findCorner("ss_1p08V_m40C");
    std::vector<LeakageState> states = leakageStates(inputs);
    std::vector<spice::Deck> decks = leakageDecks(netlist, inputs, corner);
    const size_t index = 4;  // A1=1 A2=0 B1=0
    ASSERT_EQ(states[index].label, "A11_A20_B10");

    // the same deck with the abstol that made ngspice fall back, as a later option line
    spice::Deck tight = decks[index];
    tight.name += "_tight";
    size_t control = tight.text.find(".control");
    ASSERT_NE(control, std::string::npos);
    tight.text.insert(control, ".option abstol=1e-18\n");

    std::vector<spice::DeckResult> results =
        runner.run({decks[index], terminalPowerDeck(netlist, states[index], corner), tight});
    for (const spice::DeckResult& result : results)
        ASSERT_TRUE(result.ok) << result.error;

    double deckPower = results[0].value("leakage_power");
    double terminalPower = results[1].value("terminal_power");
    std::printf("a21oi_1 %s at %s: deck %.4g pW, device terminals %.4g pW, abstol 1e-18 %.4g pW\n",
                states[index].when.c_str(), corner.name.c_str(), deckPower * 1e12, terminalPower * 1e12,
                results[2].value("leakage_power") * 1e12);
    EXPECT_EQ(states[index].when, "A1&!A2&!B1");
    EXPECT_NEAR(deckPower / terminalPower, 1.0, 0.01);
    EXPECT_GT(terminalPower, 4e-12);
    EXPECT_LT(terminalPower, 8e-12);
    EXPECT_NO_THROW(collectLeakage({states[index]}, {results[0]}));

    // the fallback's shunt must be refused, not written
    EXPECT_THROW(collectLeakage({states[index]}, {results[2]}), Error);

    if (!HasFailure())
        std::filesystem::remove_all(buildDir);
}
