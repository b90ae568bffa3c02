#include "core/error.h"
#include "core/text.h"
#include "liberty/writer.h"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

using namespace ec;
using namespace ec::liberty;

namespace {

// Made-up numbers, only for the format: delay grows with slew and load.
Table madeUpTable(double base, size_t rows, size_t columns)
{
    Table table;
    table.index1 = logSpaced(10e-12, 2.6e-9, static_cast<int>(rows));
    table.index2 = logSpaced(0.5e-15, 300e-15, static_cast<int>(columns));
    for (double slew : table.index1) {
        std::vector<double> row;
        for (double load : table.index2)
            row.push_back(base + 0.2 * slew + 5e3 * load);
        table.values.push_back(row);
    }
    return table;
}

ArcData madeUpArc(const std::string& related, const std::string& sense, size_t rows, size_t columns)
{
    ArcData arc;
    arc.relatedPin = related;
    arc.timingSense = sense;
    arc.cellRise = madeUpTable(12e-12, rows, columns);
    arc.cellFall = madeUpTable(9e-12, rows, columns);
    arc.riseTransition = madeUpTable(15e-12, rows, columns);
    arc.fallTransition = madeUpTable(11e-12, rows, columns);
    return arc;
}

LibraryData madeUpLibrary()
{
    LibraryData library;
    library.corner = "tt_1p20V_27C";
    library.voltage = 1.2;
    library.temperature = 27;
    library.thresholds = timing::Thresholds{};

    CellData inv;
    inv.name = "sg13g2_inv_1";
    inv.area = 5.4432;
    inv.leakagePower = 60e-12;
    inv.leakage = {{"A", 80e-12}, {"!A", 40e-12}};
    PinData a{"A", false, 3.1e-15, 3.0e-15, 3.2e-15, "", 0.0, {}};
    PinData y{"Y", true, 0.0, 0.0, 0.0, "!A", 300e-15, {madeUpArc("A", "negative_unate", 8, 8)}};
    inv.pins = {a, y};

    CellData nand2;
    nand2.name = "sg13g2_nand2_2";
    nand2.area = 7.2576;
    nand2.leakagePower = 90e-12;
    nand2.leakage = {{"!A&!B", 10e-12}, {"!A&B", 50e-12}, {"A&!B", 60e-12}, {"A&B", 240e-12}};
    PinData na{"A", false, 4e-15, 0.0, 0.0, "", 0.0, {}};
    PinData nb{"B", false, 4.2e-15, 0.0, 0.0, "", 0.0, {}};
    PinData ny{"Y", true, 0.0, 0.0, 0.0, "!(A&B)", 600e-15, {}};
    ny.timing.push_back(madeUpArc("A", "negative_unate", 9, 11));
    ArcData conditional = madeUpArc("A", "negative_unate", 9, 11);
    conditional.when = "B";
    conditional.sdfCond = "B == 1'b1";
    ny.timing.push_back(conditional);
    ny.timing.push_back(madeUpArc("B", "negative_unate", 10, 8));
    nand2.pins = {na, nb, ny};

    library.cells = {inv, nand2};
    return library;
}

std::string run(const std::string& command)
{
    std::array<char, 4096> buffer;
    std::string output;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        throw Error("cannot run " + command);
    while (fgets(buffer.data(), static_cast<int>(buffer.size()), pipe))
        output += buffer.data();
    pclose(pipe);
    return output;
}

}  // namespace

TEST(LibertyWriter, HeaderTemplatesAndArcs)
{
    std::string text = writeLibrary(madeUpLibrary());
    EXPECT_TRUE(startsWith(text, "library (extractcalc_tt_1p20V_27C) {\n"));
    EXPECT_NE(text.find("  input_threshold_pct_rise : 50;\n"), std::string::npos);
    EXPECT_NE(text.find("  slew_lower_threshold_pct_fall : 20;\n"), std::string::npos);
    EXPECT_NE(text.find("  slew_upper_threshold_pct_rise : 80;\n"), std::string::npos);
    EXPECT_NE(text.find("lu_table_template (extractcalc_8x8)"), std::string::npos);
    EXPECT_NE(text.find("lu_table_template (extractcalc_9x11)"), std::string::npos);
    EXPECT_NE(text.find("lu_table_template (extractcalc_10x8)"), std::string::npos);
    EXPECT_NE(text.find("sdf_cond : \"B == 1'b1\";"), std::string::npos);
    EXPECT_NE(text.find("value : 240;"), std::string::npos);
    EXPECT_NE(text.find("capacitance : 0.0031;"), std::string::npos);
    EXPECT_NE(text.find("index_1 (\"0.01, "), std::string::npos);
    EXPECT_NE(text.find("index_2 (\"0.0005, "), std::string::npos);
    EXPECT_EQ(text.find("internal_power"), std::string::npos);
}

TEST(LibertyWriter, BadDataIsAnError)
{
    LibraryData library = madeUpLibrary();
    library.cells[0].pins[1].timing[0].cellRise.values[3].pop_back();
    EXPECT_THROW(writeLibrary(library), Error);

    library = madeUpLibrary();
    library.cells[0].pins[1].timing[0].fallTransition.index2[2] = library.cells[0].pins[1].timing[0].fallTransition.index2[1];
    EXPECT_THROW(writeLibrary(library), Error);

    library = madeUpLibrary();
    library.cells[0].pins[1].timing[0].cellFall.values[0][0] = std::nan("");
    EXPECT_THROW(writeLibrary(library), Error);

    library = madeUpLibrary();
    library.cells[0].pins[1].timing[0].timingSense = "unate";
    EXPECT_THROW(writeLibrary(library), Error);

    library = madeUpLibrary();
    library.cells[1].pins[2].timing[1].sdfCond.clear();
    EXPECT_THROW(writeLibrary(library), Error);

    library = madeUpLibrary();
    library.cells[0].pins[1].function.clear();
    EXPECT_THROW(writeLibrary(library), Error);
}

// OpenSTA and Yosys are required here; a missing tool fails the test.
TEST(LibertyWriter, OpenStaAndYosysReadWithoutWarning)
{
    makeDirectories("build/scratch/writer");
    writeFileAtomic("build/scratch/writer/made_up.lib", writeLibrary(madeUpLibrary()));
    writeFileAtomic("build/scratch/writer/read.tcl",
                    "read_liberty build/scratch/writer/made_up.lib\n"
                    "puts \"cells [llength [get_lib_cells extractcalc_tt_1p20V_27C/*]]\"\n"
                    "exit\n");

    std::string sta = run("sta -no_init -no_splash -exit build/scratch/writer/read.tcl; echo status=$?");
    EXPECT_NE(sta.find("cells 2"), std::string::npos) << sta;
    EXPECT_NE(sta.find("status=0"), std::string::npos) << sta;
    EXPECT_EQ(toLower(sta).find("warning"), std::string::npos) << sta;
    EXPECT_EQ(toLower(sta).find("error"), std::string::npos) << sta;

    std::string yosys = run("yosys -q -p 'read_liberty -lib build/scratch/writer/made_up.lib; ls' ; echo status=$?");
    EXPECT_NE(yosys.find("status=0"), std::string::npos) << yosys;
    EXPECT_EQ(toLower(yosys).find("warning"), std::string::npos) << yosys;
    EXPECT_EQ(toLower(yosys).find("error"), std::string::npos) << yosys;

    std::string missing = run("sta -no_init -no_splash -exit build/scratch/writer/none.tcl; echo status=$?");
    EXPECT_EQ(missing.find("status=0"), std::string::npos) << missing;
}

// The library of the cells left out carries its own name, so OpenSTA reads it beside the main one
// without a warning; a name that is no plain identifier is refused.
TEST(LibertyWriter, UnmetLibraryHasItsOwnName)
{
    LibraryData unmet = madeUpLibrary();
    unmet.name = "extractcalc_unmet_tt_1p20V_27C";
    unmet.cells.pop_back();
    std::string text = writeLibrary(unmet);
    EXPECT_TRUE(startsWith(text, "library (extractcalc_unmet_tt_1p20V_27C) {\n")) << text.substr(0, 80);

    makeDirectories("build/scratch/writer");
    writeFileAtomic("build/scratch/writer/main.lib", writeLibrary(madeUpLibrary()));
    writeFileAtomic("build/scratch/writer/unmet.lib", text);
    writeFileAtomic("build/scratch/writer/both.tcl",
                    "read_liberty build/scratch/writer/main.lib\n"
                    "read_liberty build/scratch/writer/unmet.lib\n"
                    "puts \"libraries [llength [get_libs *]]\"\n"
                    "exit\n");
    std::string sta = run("sta -no_init -no_splash -exit build/scratch/writer/both.tcl; echo status=$?");
    EXPECT_NE(sta.find("libraries 2"), std::string::npos) << sta;
    EXPECT_NE(sta.find("status=0"), std::string::npos) << sta;
    EXPECT_EQ(toLower(sta).find("warning"), std::string::npos) << sta;

    for (const char* garbled : {"extractcalc unmet", "extractcalc(unmet)", "extractcalc;"}) {
        unmet.name = garbled;
        EXPECT_THROW(writeLibrary(unmet), Error) << garbled;
    }
    unmet.name.clear();
    EXPECT_TRUE(startsWith(writeLibrary(unmet), "library (extractcalc_tt_1p20V_27C) {\n"));
}

#include "cell/reduce.h"
#include "liberty/header.h"
#include "liberty/lef.h"

// Real function, conditions, areas and thresholds around made-up timing and capacitance.
TEST(LibertyWriter, AnalysedCellsReadByOpenSta)
{
    KitHeader kit = readKitHeader(kitLibraryPath("tt"));
    LibraryData library;
    library.corner = "tt_1p20V_27C";
    library.voltage = 1.2;
    library.temperature = 27;
    library.thresholds = kit.thresholds;

    TableFunction delay = [](double slew, double load) { return 8e-12 + 0.25 * slew + 6e3 * load; };
    TableFunction transition = [](double slew, double load) { return 10e-12 + 0.05 * slew + 11e3 * load; };
    RefinedTables refined = refineTables({delay, delay, transition, transition}, GridSpec{}, "made-up");

    for (const std::string& name : cell::coveredCells()) {
        cell::CellAnalysis analysis =
            cell::analyzeCell(cell::readSubcircuit(cell::kitStdcellPath("spice/sg13g2_stdcell.spice"), name));
        CellData cell;
        cell.name = name;
        cell.area = readMacroSize(kitLefPath(), name).area();
        cell.leakagePower = 50e-12;
        for (const std::string& input : analysis.inputs)
            cell.pins.push_back(PinData{input, false, 2e-15, 0.0, 0.0, "", 0.0, {}});
        for (const std::string& output : analysis.outputs) {
            PinData pin{output, true, 0.0, 0.0, 0.0, analysis.functions.at(output).liberty(), 300e-15, {}};
            for (const std::string& input : analysis.inputs) {
                ArcData arc;
                arc.relatedPin = input;
                arc.timingSense = analysis.timingSense(input, output);
                arc.cellRise = refined.tables[0];
                arc.cellFall = refined.tables[1];
                arc.riseTransition = refined.tables[2];
                arc.fallTransition = refined.tables[3];
                pin.timing.push_back(arc);

                std::map<std::map<std::string, bool>, std::set<bool>> sides;
                for (const cell::Arc& each : analysis.arcs)
                    if (each.input == input && each.output == output && !each.sideState.empty())
                        sides[each.sideState].insert(each.inputEdge == each.outputEdge);
                for (const auto& [side, positive] : sides) {
                    ArcData conditional = arc;
                    conditional.when = cell::whenCondition(side);
                    conditional.sdfCond = cell::sdfCondition(side);
                    conditional.timingSense = positive.size() == 2 ? "non_unate"
                                              : *positive.begin() ? "positive_unate" : "negative_unate";
                    pin.timing.push_back(conditional);
                }
            }
            cell.pins.push_back(pin);
        }
        library.cells.push_back(cell);
    }

    makeDirectories("build/scratch/writer");
    std::string text = writeLibrary(library);
    EXPECT_NE(text.find("function : \"!((A1&A2)|B1)\";"), std::string::npos);
    EXPECT_NE(text.find("when : \"!A1&A2\";"), std::string::npos);
    writeFileAtomic("build/scratch/writer/analysed.lib", text);
    writeFileAtomic("build/scratch/writer/analysed.tcl",
                    "read_liberty build/scratch/writer/analysed.lib\n"
                    "puts \"cells [llength [get_lib_cells extractcalc_tt_1p20V_27C/*]]\"\n"
                    "exit\n");
    std::string sta = run("sta -no_init -no_splash -exit build/scratch/writer/analysed.tcl; echo status=$?");
    EXPECT_NE(sta.find("cells 6"), std::string::npos) << sta;
    EXPECT_NE(sta.find("status=0"), std::string::npos) << sta;
    EXPECT_EQ(toLower(sta).find("warning"), std::string::npos) << sta;
    std::string yosys = run("yosys -q -p 'read_liberty -lib build/scratch/writer/analysed.lib' ; echo status=$?");
    EXPECT_NE(yosys.find("status=0"), std::string::npos) << yosys;
    EXPECT_EQ(toLower(yosys).find("warning"), std::string::npos) << yosys;
}
