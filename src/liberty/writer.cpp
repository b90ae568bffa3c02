#include "liberty/writer.h"

#include "core/error.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace ec::liberty {

namespace {

std::string number(double value, const std::string& what)
{
    if (!std::isfinite(value))
        throw Error("liberty: " + what + " is not finite");
    char text[64];
    std::snprintf(text, sizeof text, "%.8g", value);
    return text;
}

std::string percent(double fraction, const std::string& what)
{
    char text[64];
    if (!std::isfinite(fraction))
        throw Error("liberty: " + what + " is not finite");
    std::snprintf(text, sizeof text, "%.10g", fraction * 100.0);
    return text;
}

std::string quotedList(const std::vector<double>& values, double scale, const std::string& what)
{
    std::string text = "\"";
    for (size_t i = 0; i < values.size(); ++i)
        text += (i ? ", " : "") + number(values[i] * scale, what);
    return text + "\"";
}

std::string templateName(const Table& table)
{
    return "extractcalc_" + std::to_string(table.index1.size()) + "x" + std::to_string(table.index2.size());
}

void checkTable(const Table& table, const std::string& what)
{
    if (table.index1.size() < 2 || table.index2.size() < 2)
        throw Error("liberty: " + what + " has fewer than two points on an axis");
    for (const std::vector<double>* index : {&table.index1, &table.index2})
        for (size_t i = 1; i < index->size(); ++i)
            if (!((*index)[i] > (*index)[i - 1]))
                throw Error("liberty: index of " + what + " does not increase");
    if (table.values.size() != table.index1.size())
        throw Error("liberty: " + what + " has " + std::to_string(table.values.size()) + " rows for " +
                    std::to_string(table.index1.size()) + " slews");
    for (const std::vector<double>& row : table.values) {
        if (row.size() != table.index2.size())
            throw Error("liberty: a row of " + what + " does not match its load index");
        for (double value : row)
            if (!std::isfinite(value))
                throw Error("liberty: " + what + " holds a value that is not finite");
    }
}

void writeTable(std::ostringstream& out, const char* group, const Table& table, const std::string& what)
{
    checkTable(table, what);
    out << "        " << group << " (" << templateName(table) << ") {\n";
    out << "          index_1 (" << quotedList(table.index1, 1e9, what) << ");\n";
    out << "          index_2 (" << quotedList(table.index2, 1e12, what) << ");\n";
    out << "          values ( \\\n";
    for (size_t i = 0; i < table.values.size(); ++i)
        out << "            " << quotedList(table.values[i], 1e9, what)
            << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
    out << "          );\n";
    out << "        }\n";
}

}  // namespace

std::string writeLibrary(const LibraryData& library)
{
    if (library.corner.empty())
        throw Error("liberty: library without a corner");
    const std::string name = library.name.empty() ? "extractcalc_" + library.corner : library.name;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            throw Error("liberty: library name '" + name + "' is not a plain identifier");
    const timing::Thresholds& t = library.thresholds;
    std::ostringstream out;

    // header
    out << "library (" << name << ") {\n";
    out << "  technology (cmos);\n";
    out << "  delay_model : table_lookup;\n";
    out << "  time_unit : \"1ns\";\n";
    out << "  voltage_unit : \"1V\";\n";
    out << "  current_unit : \"1uA\";\n";
    out << "  leakage_power_unit : \"1pW\";\n";
    out << "  pulling_resistance_unit : \"1kohm\";\n";
    out << "  capacitive_load_unit (1,pf);\n";
    out << "  input_threshold_pct_rise : " << percent(t.inputRise, "input threshold") << ";\n";
    out << "  input_threshold_pct_fall : " << percent(t.inputFall, "input threshold") << ";\n";
    out << "  output_threshold_pct_rise : " << percent(t.outputRise, "output threshold") << ";\n";
    out << "  output_threshold_pct_fall : " << percent(t.outputFall, "output threshold") << ";\n";
    out << "  slew_lower_threshold_pct_rise : " << percent(t.slewLowerRise, "slew threshold") << ";\n";
    out << "  slew_lower_threshold_pct_fall : " << percent(t.slewLowerFall, "slew threshold") << ";\n";
    out << "  slew_upper_threshold_pct_rise : " << percent(t.slewUpperRise, "slew threshold") << ";\n";
    out << "  slew_upper_threshold_pct_fall : " << percent(t.slewUpperFall, "slew threshold") << ";\n";
    out << "  slew_derate_from_library : " << number(t.slewDerate, "slew derate") << ";\n";
    out << "  nom_process : " << number(library.process, "process") << ";\n";
    out << "  nom_voltage : " << number(library.voltage, "voltage") << ";\n";
    out << "  nom_temperature : " << number(library.temperature, "temperature") << ";\n";
    out << "  default_max_transition : " << number(library.maxTransition * 1e9, "max transition") << ";\n";
    out << "  default_cell_leakage_power : 0;\n";
    out << "  default_fanout_load : 1;\n";
    out << "  default_inout_pin_cap : 0;\n";
    out << "  default_input_pin_cap : 0;\n";
    out << "  default_output_pin_cap : 0;\n";
    out << "  default_leakage_power_density : 0;\n";
    out << "  operating_conditions (" << library.corner << ") {\n";
    out << "    process : " << number(library.process, "process") << ";\n";
    out << "    voltage : " << number(library.voltage, "voltage") << ";\n";
    out << "    temperature : " << number(library.temperature, "temperature") << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : " << library.corner << ";\n";

    // one template per table size
    std::set<std::pair<size_t, size_t>> sizes;
    for (const CellData& cell : library.cells)
        for (const PinData& pin : cell.pins)
            for (const ArcData& arc : pin.timing)
                for (const Table* table : {&arc.cellRise, &arc.cellFall, &arc.riseTransition, &arc.fallTransition})
                    sizes.insert({table->index1.size(), table->index2.size()});
    for (const auto& [rows, columns] : sizes) {
        out << "  lu_table_template (extractcalc_" << rows << "x" << columns << ") {\n";
        out << "    variable_1 : input_net_transition;\n";
        out << "    variable_2 : total_output_net_capacitance;\n";
        out << "  }\n";
    }

    // cells
    for (const CellData& cell : library.cells) {
        if (cell.pins.empty())
            throw Error("liberty: cell " + cell.name + " has no pins");
        if (!(cell.area > 0))
            throw Error("liberty: cell " + cell.name + " has no area");
        out << "  cell (" << cell.name << ") {\n";
        out << "    area : " << number(cell.area, cell.name + " area") << ";\n";
        out << "    cell_leakage_power : " << number(cell.leakagePower * 1e12, cell.name + " leakage") << ";\n";
        for (const LeakageData& state : cell.leakage) {
            out << "    leakage_power () {\n";
            if (!state.when.empty())
                out << "      when : \"" << state.when << "\";\n";
            out << "      value : " << number(state.power * 1e12, cell.name + " leakage") << ";\n";
            out << "    }\n";
        }

        for (const PinData& pin : cell.pins) {
            std::string label = cell.name + "/" + pin.name;
            out << "    pin (" << pin.name << ") {\n";
            out << "      direction : " << (pin.output ? "output" : "input") << ";\n";
            if (!pin.output) {
                out << "      capacitance : " << number(pin.capacitance * 1e12, label + " capacitance") << ";\n";
                if (pin.riseCapacitance > 0 && pin.fallCapacitance > 0) {
                    out << "      rise_capacitance : " << number(pin.riseCapacitance * 1e12, label) << ";\n";
                    out << "      fall_capacitance : " << number(pin.fallCapacitance * 1e12, label) << ";\n";
                }
                if (!pin.timing.empty())
                    throw Error("liberty: input pin " + label + " has timing arcs");
            } else {
                if (pin.function.empty())
                    throw Error("liberty: output pin " + label + " has no function");
                out << "      function : \"" << pin.function << "\";\n";
                if (pin.maxCapacitance > 0)
                    out << "      max_capacitance : " << number(pin.maxCapacitance * 1e12, label) << ";\n";
            }

            for (const ArcData& arc : pin.timing) {
                static const std::set<std::string> senses = {"positive_unate", "negative_unate", "non_unate"};
                std::string arcLabel = label + " from " + arc.relatedPin +
                                       (arc.when.empty() ? "" : " when " + arc.when);
                if (!senses.count(arc.timingSense))
                    throw Error("liberty: " + arcLabel + " has timing sense '" + arc.timingSense + "'");
                if (arc.when.empty() != arc.sdfCond.empty())
                    throw Error("liberty: " + arcLabel + " needs both when and sdf_cond, or neither");
                out << "      timing () {\n";
                out << "        related_pin : \"" << arc.relatedPin << "\";\n";
                out << "        timing_sense : " << arc.timingSense << ";\n";
                out << "        timing_type : combinational;\n";
                if (!arc.when.empty()) {
                    out << "        when : \"" << arc.when << "\";\n";
                    out << "        sdf_cond : \"" << arc.sdfCond << "\";\n";
                }
                writeTable(out, "cell_rise", arc.cellRise, arcLabel + " cell_rise");
                writeTable(out, "rise_transition", arc.riseTransition, arcLabel + " rise_transition");
                writeTable(out, "cell_fall", arc.cellFall, arcLabel + " cell_fall");
                writeTable(out, "fall_transition", arc.fallTransition, arcLabel + " fall_transition");
                out << "      }\n";
            }
            out << "    }\n";
        }
        out << "  }\n";
    }
    out << "}\n";
    return out.str();
}

}  // namespace ec::liberty
