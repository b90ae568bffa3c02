#include "cell/netlist.h"

#include "core/error.h"
#include "core/text.h"

#include <cstdlib>
#include <set>

namespace ec::cell {

namespace {

struct LogicalLine {
    std::string text;
    int line = 0;
};

void readDevice(const LogicalLine& logical, const std::string& where, Subcircuit& cell)
{
    std::vector<std::string> fields = splitWhitespace(logical.text);
    if (fields.size() < 6)
        throw Error(where + ": device line has fewer than six fields");

    Device device;
    device.name = fields[0];
    device.drain = fields[1];
    device.gate = fields[2];
    device.source = fields[3];
    device.bulk = fields[4];
    device.model = fields[5];
    device.line = logical.line;

    std::set<std::string> seen;
    for (size_t i = 6; i < fields.size(); ++i) {
        size_t equals = fields[i].find('=');
        if (equals == std::string::npos || equals == 0)
            throw Error(where + ": cannot read parameter '" + fields[i] + "'");
        std::string key = toLower(fields[i].substr(0, equals));
        std::string value = fields[i].substr(equals + 1);
        std::string label = where + ": " + key;
        if (!seen.insert(key).second)
            throw Error(where + ": parameter '" + key + "' given twice");

        if (key == "w")
            device.w = parseSpiceNumber(value, label);
        else if (key == "l")
            device.l = parseSpiceNumber(value, label);
        else if (key == "ad")
            device.ad = parseSpiceNumber(value, label);
        else if (key == "as")
            device.as = parseSpiceNumber(value, label);
        else if (key == "pd")
            device.pd = parseSpiceNumber(value, label);
        else if (key == "ps")
            device.ps = parseSpiceNumber(value, label);
        else if (key == "ng" || key == "m") {
            double count = parseSpiceNumber(value, label);
            if (count < 1 || count != static_cast<int>(count))
                throw Error(label + ": not a positive whole number");
            (key == "ng" ? device.ng : device.m) = static_cast<int>(count);
        } else
            throw Error(where + ": unknown parameter '" + key + "'");
    }

    if (!seen.count("w") || !seen.count("l"))
        throw Error(where + ": device " + device.name + " lacks w or l");
    if (device.w <= 0 || device.l <= 0)
        throw Error(where + ": device " + device.name + " has a width or length of zero");
    deviceKindName(device.model);
    cell.devices.push_back(device);
}

}  // namespace

std::string kitStdcellPath(const std::string& relative)
{
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw Error("PDK_ROOT is not set");
    return std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/" + relative;
}

const std::vector<std::string>& coveredCells()
{
    static const std::vector<std::string> cells = {"sg13g2_inv_1",   "sg13g2_nand2_2",
                                                   "sg13g2_nor3_1",  "sg13g2_a21oi_1",
                                                   "sg13g2_mux2_1",  "sg13g2_buf_8"};
    return cells;
}

std::string deviceKindName(const std::string& model)
{
    std::string lower = toLower(model);
    if (lower == "sg13_lv_nmos")
        return "nmos";
    if (lower == "sg13_lv_pmos")
        return "pmos";
    throw Error("unknown device model '" + model + "'");
}

Subcircuit parseSubcircuit(const std::string& text, const std::string& cellName,
                           const std::string& sourceName)
{
    std::vector<std::string> lines = split(text, '\n');

    // find the header
    int start = -1;
    for (size_t i = 0; i < lines.size(); ++i) {
        std::vector<std::string> fields = splitWhitespace(lines[i]);
        if (fields.size() >= 2 && toLower(fields[0]) == ".subckt" && fields[1] == cellName) {
            if (start >= 0)
                throw Error(sourceName + ":" + std::to_string(i + 1) + ": second definition of " +
                            cellName);
            start = static_cast<int>(i);
        }
    }
    if (start < 0)
        throw Error(sourceName + ": no subcircuit " + cellName);

    // join continuation lines
    std::vector<LogicalLine> logical;
    int end = -1;
    for (size_t i = static_cast<size_t>(start); i < lines.size(); ++i) {
        std::string line = lines[i];
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::string stripped = trim(line);
        int number = static_cast<int>(i) + 1;
        if (stripped.empty() || stripped[0] == '*')
            continue;
        if (stripped[0] == '+') {
            if (logical.empty())
                throw Error(sourceName + ":" + std::to_string(number) +
                            ": continuation line with nothing to continue");
            logical.back().text += " " + stripped.substr(1);
            continue;
        }
        logical.push_back({stripped, number});
        if (toLower(splitWhitespace(stripped)[0]) == ".ends") {
            end = static_cast<int>(i);
            break;
        }
    }
    if (end < 0)
        throw Error(sourceName + ":" + std::to_string(start + 1) + ": " + cellName + " has no .ends");

    Subcircuit cell;
    cell.name = cellName;
    cell.sourceName = sourceName;
    cell.firstLine = start + 1;
    for (int i = start; i <= end; ++i)
        cell.text += lines[static_cast<size_t>(i)] + "\n";

    std::vector<std::string> header = splitWhitespace(logical.front().text);
    for (size_t i = 2; i < header.size(); ++i) {
        if (header[i].find('=') != std::string::npos)
            throw Error(sourceName + ":" + std::to_string(logical.front().line) +
                        ": subcircuit parameters are not read");
        cell.ports.push_back(header[i]);
    }
    if (cell.ports.empty())
        throw Error(sourceName + ":" + std::to_string(logical.front().line) + ": " + cellName +
                    " has no ports");

    for (size_t i = 1; i + 1 < logical.size(); ++i) {
        std::string where = sourceName + ":" + std::to_string(logical[i].line);
        char first = static_cast<char>(std::toupper(static_cast<unsigned char>(logical[i].text[0])));
        if (first != 'X' && first != 'M')
            throw Error(where + ": cannot read '" + logical[i].text + "' inside " + cellName);
        readDevice(logical[i], where, cell);
    }
    if (cell.devices.empty())
        throw Error(sourceName + ": " + cellName + " has no devices");
    return cell;
}

Subcircuit readSubcircuit(const std::string& path, const std::string& cellName)
{
    if (!fileExists(path))
        throw Error(path + ": no such file");
    return parseSubcircuit(readFile(path), cellName, path);
}

}  // namespace ec::cell
