#include "cell/netlist.h"
#include "core/corner.h"
#include "core/error.h"
#include "core/text.h"
#include "liberty/leakage.h"

#include <gtest/gtest.h>

#include <cmath>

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

