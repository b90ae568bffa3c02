#include "liberty/header.h"

#include "cell/netlist.h"
#include "core/error.h"
#include "core/text.h"

namespace ec::liberty {

namespace {

std::string unquote(std::string text)
{
    text = trim(text);
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
        text = text.substr(1, text.size() - 2);
    return text;
}

}  // namespace

std::string kitLibraryPath(const std::string& process)
{
    std::string table;
    if (process == "tt")
        table = "typ_1p20V_25C";
    else if (process == "ff")
        table = "fast_1p32V_m40C";
    else if (process == "ss")
        table = "slow_1p08V_125C";
    else
        throw Error("no kit library for process '" + process + "'");
    return cell::kitStdcellPath("lib/sg13g2_stdcell_" + table + ".lib");
}

KitHeader parseKitHeader(const std::string& text, const std::string& sourceName)
{
    KitHeader header;
    std::vector<std::string> lines = split(text, '\n');
    int depth = 0;
    bool inComment = false;
    bool sawCell = false;
    for (size_t i = 0; i < lines.size() && !sawCell; ++i) {
        std::string line = lines[i];

        // block comments
        std::string code;
        for (size_t k = 0; k < line.size(); ++k) {
            if (inComment) {
                if (line.compare(k, 2, "*/") == 0) {
                    inComment = false;
                    ++k;
                }
            } else if (line.compare(k, 2, "/*") == 0) {
                inComment = true;
                ++k;
            } else
                code += line[k];
        }
        code = trim(code);
        if (code.empty())
            continue;

        if (depth == 0) {
            if (startsWith(code, "library") && code.find('(') != std::string::npos) {
                size_t open = code.find('('), close = code.find(')');
                header.libraryName = unquote(code.substr(open + 1, close - open - 1));
            }
        } else if (depth == 1) {
            std::string head = trim(code.substr(0, code.find_first_of(" (:")));
            if (head == "cell") {
                sawCell = true;
                break;
            }
            size_t colon = code.find(':');
            size_t open = code.find('(');
            bool group = code.find('{') != std::string::npos;
            if (!group && open != std::string::npos && (colon == std::string::npos || open < colon) &&
                code.back() == ';') {
                // complex attribute, e.g. capacitive_load_unit (1,pf);
                size_t close = code.rfind(')');
                if (close == std::string::npos || close < open)
                    throw Error(sourceName + ":" + std::to_string(i + 1) + ": cannot read '" + code + "'");
                header.attributes[trim(code.substr(0, open))] = trim(code.substr(open + 1, close - open - 1));
            } else if (colon != std::string::npos && !group) {
                std::string name = trim(code.substr(0, colon));
                std::string value = code.substr(colon + 1);
                if (value.empty() || value.back() != ';')
                    throw Error(sourceName + ":" + std::to_string(i + 1) + ": attribute without ';'");
                value.pop_back();
                header.attributes[name] = unquote(value);
            }
        }
        for (char c : code) {
            if (c == '{')
                ++depth;
            else if (c == '}')
                --depth;
        }
    }
    if (header.libraryName.empty())
        throw Error(sourceName + ": no library group");

    auto number = [&](const std::string& name) {
        auto it = header.attributes.find(name);
        if (it == header.attributes.end())
            throw Error(sourceName + ": header lacks " + name);
        return parseNumber(it->second, sourceName + ": " + name);
    };
    auto percent = [&](const std::string& name) { return number(name) / 100.0; };
    timing::Thresholds& t = header.thresholds;
    t.inputRise = percent("input_threshold_pct_rise");
    t.inputFall = percent("input_threshold_pct_fall");
    t.outputRise = percent("output_threshold_pct_rise");
    t.outputFall = percent("output_threshold_pct_fall");
    t.slewLowerRise = percent("slew_lower_threshold_pct_rise");
    t.slewLowerFall = percent("slew_lower_threshold_pct_fall");
    t.slewUpperRise = percent("slew_upper_threshold_pct_rise");
    t.slewUpperFall = percent("slew_upper_threshold_pct_fall");
    t.slewDerate = number("slew_derate_from_library");
    return header;
}

void requireWriterUnits(const KitHeader& header)
{
    const std::map<std::string, std::string> units = {
        {"time_unit", "1ns"},          {"voltage_unit", "1V"},
        {"current_unit", "1uA"},       {"leakage_power_unit", "1pW"},
        {"pulling_resistance_unit", "1kohm"}, {"capacitive_load_unit", "1,pf"},
    };
    for (const auto& [name, unit] : units) {
        auto it = header.attributes.find(name);
        std::string found = it == header.attributes.end() ? "nothing" : it->second;
        std::string compact;
        for (char c : found)
            if (c != ' ')
                compact += c;
        if (toLower(compact) != toLower(unit))
            throw Error(header.libraryName + ": " + name + " is " + found + ", the writer uses " + unit);
    }
}

KitHeader readKitHeader(const std::string& path)
{
    if (!fileExists(path))
        throw Error(path + ": no such file");
    return parseKitHeader(readFile(path), path);
}

}  // namespace ec::liberty
