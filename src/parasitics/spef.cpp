#include "parasitics/spef.h"

#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>

namespace ec::parasitics {

namespace {

enum class Section { Header, NameMap, Ports, Net, Conn, Cap, Res, Between };

const std::set<std::string> kHeaderKeywords = {
    "SPEF", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DESIGN_FLOW", "DIVIDER", "DELIMITER",
    "BUS_DELIMITER", "T_UNIT", "C_UNIT", "R_UNIT", "L_UNIT"};

const std::map<std::string, double> kOhmUnits = {{"OHM", 1.0}, {"KOHM", 1e3}};
const std::map<std::string, double> kFaradUnits = {{"FF", 1e-15}, {"PF", 1e-12}};
const std::map<std::string, double> kSecondUnits = {{"PS", 1e-12}, {"NS", 1e-9}};
const std::map<std::string, double> kHenryUnits = {{"UH", 1e-6}, {"MH", 1e-3}, {"HENRY", 1.0}};

// share of the *CAP sum by which a *D_NET total may differ from it
constexpr double kTotalTolerance = 0.01;

bool isDigits(const std::string& text)
{
    return !text.empty() && std::all_of(text.begin(), text.end(),
                                        [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

std::string femtofarads(double farads)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", farads * 1e15);
    return text;
}

bool isKeyword(const std::string& field)
{
    return field.size() > 1 && field[0] == '*' && std::isalpha(static_cast<unsigned char>(field[1]));
}

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path) { spef_.path = path; }

    Spef read(const std::string& text)
    {
        if (trim(text).empty())
            throw Error(path_ + ": the file is empty");

        std::vector<std::string> lines = split(text, '\n');
        for (size_t index = 0; index < lines.size(); ++index) {
            line_ = static_cast<int>(index) + 1;
            std::vector<std::string> fields = splitWhitespace(lines[index]);
            if (fields.empty() || startsWith(fields[0], "//"))
                continue;
            readLine(fields, lines[index]);
        }

        // a final newline ends the last line rather than starting another
        if (!text.empty() && text.back() == '\n')
            line_ = static_cast<int>(lines.size()) - 1;
        if (insideNet())
            failAt(net_.line, "net " + net_.name + " has no *END");
        requireUnits();
        return spef_;
    }

private:
    [[noreturn]] void failAt(int line, const std::string& message) const
    {
        throw Error(path_ + ":" + std::to_string(line) + ": " + message);
    }

    [[noreturn]] void fail(const std::string& message) const { failAt(line_, message); }

    std::string where() const { return path_ + ":" + std::to_string(line_); }

    bool insideNet() const
    {
        return section_ == Section::Net || section_ == Section::Conn || section_ == Section::Cap ||
               section_ == Section::Res;
    }

    void readLine(const std::vector<std::string>& fields, const std::string& text)
    {
        const std::string& head = fields[0];
        if (section_ == Section::Conn && (head == "*P" || head == "*I")) {
            readConnection(fields);
            return;
        }
        if (isKeyword(head)) {
            readKeyword(fields, text);
            return;
        }
        switch (section_) {
        case Section::NameMap:
            readNameMap(fields);
            return;
        case Section::Ports:
            readPort(fields);
            return;
        case Section::Cap:
            readCapacitor(fields);
            return;
        case Section::Res:
            readResistor(fields);
            return;
        default:
            fail("line does not parse: " + trim(text));
        }
    }

    void readKeyword(const std::vector<std::string>& fields, const std::string& text)
    {
        std::string keyword = fields[0].substr(1);
        if (kHeaderKeywords.count(keyword)) {
            if (section_ != Section::Header)
                fail(fields[0] + " after the header");
            readHeader(keyword, fields, text);
            return;
        }
        if (keyword == "D_NET") {
            startNet(fields);
            return;
        }

        if (fields.size() != 1)
            fail("line does not parse: " + trim(text));
        if (keyword == "NAME_MAP" && section_ == Section::Header) {
            requireUnits();
            section_ = Section::NameMap;
        } else if (keyword == "PORTS" && (section_ == Section::Header || section_ == Section::NameMap)) {
            requireUnits();
            section_ = Section::Ports;
        } else if (keyword == "CONN" && section_ == Section::Net) {
            section_ = Section::Conn;
        } else if (keyword == "CAP" && (section_ == Section::Net || section_ == Section::Conn)) {
            section_ = Section::Cap;
        } else if (keyword == "RES" &&
                   (section_ == Section::Net || section_ == Section::Conn || section_ == Section::Cap)) {
            section_ = Section::Res;
        } else if (keyword == "END" && insideNet()) {
            finishNet();
        } else {
            fail("unexpected " + fields[0]);
        }
    }

    // header

    void readHeader(const std::string& keyword, const std::vector<std::string>& fields, const std::string& text)
    {
        if (keyword == "DESIGN") {
            std::string name = trim(trim(text).substr(fields[0].size()));
            if (name.size() >= 2 && name.front() == '"' && name.back() == '"')
                name = name.substr(1, name.size() - 2);
            spef_.design = name;
        } else if (keyword == "DIVIDER" || keyword == "DELIMITER") {
            if (fields.size() != 2 || fields[1].size() != 1)
                fail(fields[0] + " needs one character");
            if (keyword == "DELIMITER")
                delimiter_ = fields[1][0];
        } else if (keyword == "BUS_DELIMITER") {
            if (fields.size() != 2 && fields.size() != 3)
                fail("line does not parse: " + trim(text));
        } else if (keyword == "R_UNIT") {
            spef_.ohmsPerUnit = readUnit(fields, kOhmUnits, spef_.ohmsPerUnit);
        } else if (keyword == "C_UNIT") {
            spef_.faradsPerUnit = readUnit(fields, kFaradUnits, spef_.faradsPerUnit);
        } else if (keyword == "T_UNIT") {
            secondsPerUnit_ = readUnit(fields, kSecondUnits, secondsPerUnit_);
        } else if (keyword == "L_UNIT") {
            henrysPerUnit_ = readUnit(fields, kHenryUnits, henrysPerUnit_);
        }
    }

    double readUnit(const std::vector<std::string>& fields, const std::map<std::string, double>& units, double earlier)
    {
        if (earlier != 0.0)
            fail("second " + fields[0]);
        if (fields.size() != 3)
            fail(fields[0] + " needs a scale and a unit");
        double scale = parseNumber(fields[1], where());
        if (!(scale > 0.0))
            fail(fields[0] + " scale " + fields[1] + " is not positive");
        auto unit = units.find(fields[2]);
        if (unit == units.end())
            fail("unknown unit '" + fields[2] + "' in " + fields[0]);
        return scale * unit->second;
    }

    void requireUnits() const
    {
        if (spef_.ohmsPerUnit == 0.0)
            fail("no *R_UNIT in the header");
        if (spef_.faradsPerUnit == 0.0)
            fail("no *C_UNIT in the header");
    }

    // names

    void readNameMap(const std::vector<std::string>& fields)
    {
        if (fields.size() != 2 || fields[0][0] != '*')
            fail("name map entry needs *index and a name");
        int index = readIndex(fields[0].substr(1));
        if (!names_.emplace(index, fields[1]).second)
            fail("name map index " + fields[0] + " defined twice");
    }

    int readIndex(const std::string& digits) const
    {
        if (!isDigits(digits) || digits.size() > 9)
            fail("bad index '" + digits + "'");
        return std::stoi(digits);
    }

    // A *index stands for its name-map entry, alone or before the delimiter.
    std::string resolve(const std::string& field) const
    {
        if (field.empty() || field[0] != '*')
            return field;
        size_t end = 1;
        while (end < field.size() && std::isdigit(static_cast<unsigned char>(field[end])))
            ++end;
        if (end == 1 || (end < field.size() && field[end] != delimiter_))
            fail("bad name '" + field + "'");
        int index = readIndex(field.substr(1, end - 1));
        auto name = names_.find(index);
        if (name == names_.end())
            fail("name map index *" + std::to_string(index) + " is not defined");
        return name->second + field.substr(end);
    }

    // Last delimiter that no backslash escapes.
    size_t delimiterIn(const std::string& name) const
    {
        size_t found = std::string::npos;
        for (size_t i = 0; i < name.size(); ++i) {
            if (name[i] == '\\')
                ++i;
            else if (name[i] == delimiter_)
                found = i;
        }
        return found;
    }

    Direction readDirection(const std::string& field) const
    {
        if (field == "I")
            return Direction::Input;
        if (field == "O")
            return Direction::Output;
        if (field == "B")
            return Direction::Bidirectional;
        fail("unknown direction '" + field + "'");
    }

    // Coordinates and cell names are checked and dropped. Pin loads are refused rather than dropped,
    // because a file that carries them may have left them out of its *CAP.
    void readAttributes(const std::vector<std::string>& fields, size_t first) const
    {
        for (size_t i = first; i < fields.size();) {
            const std::string& tag = fields[i];
            size_t count = tag == "*C" ? 2 : tag == "*D" ? 1 : 0;
            if (count == 0)
                fail("attribute '" + tag + "' is not read");
            if (i + count >= fields.size())
                fail(tag + " lacks its value");
            if (tag == "*C") {
                parseNumber(fields[i + 1], where());
                parseNumber(fields[i + 2], where());
            }
            i += count + 1;
        }
    }

    void readPort(const std::vector<std::string>& fields)
    {
        if (fields.size() < 2)
            fail("port needs a name and a direction");
        std::string name = resolve(fields[0]);
        Direction direction = readDirection(fields[1]);
        readAttributes(fields, 2);
        if (!spef_.ports.emplace(name, direction).second)
            fail("port " + name + " listed twice");
    }

    // nets

    void startNet(const std::vector<std::string>& fields)
    {
        if (insideNet())
            fail("*D_NET inside net " + net_.name + ", whose *END is missing");
        if (fields.size() != 3)
            fail("*D_NET needs a net name and its total capacitance");
        requireUnits();

        net_ = Net{};
        net_.name = resolve(fields[1]);
        net_.path = path_;
        net_.line = line_;
        net_.total = readValue(fields[2], spef_.faradsPerUnit, "capacitance");
        if (!netNames_.insert(net_.name).second)
            fail("net " + net_.name + " listed twice");
        pins_.clear();
        section_ = Section::Net;
    }

    void readConnection(const std::vector<std::string>& fields)
    {
        if (fields.size() < 3)
            fail(fields[0] + " needs a name and a direction");
        Connection connection;
        connection.port = fields[0] == "*P";
        connection.name = resolve(fields[1]);
        connection.direction = readDirection(fields[2]);
        connection.line = line_;
        readAttributes(fields, 3);

        if (connection.port && !spef_.ports.count(connection.name))
            fail("port " + connection.name + " is not in *PORTS");
        if (!connection.port && delimiterIn(connection.name) == std::string::npos)
            fail("pin " + connection.name + " lacks an instance and the delimiter");
        if (!pins_.insert(connection.name).second)
            fail(connection.name + " connected twice to net " + net_.name);
        net_.connections.push_back(connection);
    }

    bool ofNet(const std::string& node) const
    {
        if (pins_.count(node))
            return true;
        size_t at = delimiterIn(node);
        return at == net_.name.size() && at + 1 < node.size() && node.compare(0, at, net_.name) == 0;
    }

    double readValue(const std::string& field, double unit, const std::string& what) const
    {
        double value = parseNumber(field, where());
        if (value < 0.0)
            fail("negative " + what + " " + field);
        return value * unit;
    }

    void readCapacitor(const std::vector<std::string>& fields)
    {
        if (fields.size() != 3 && fields.size() != 4)
            fail("capacitor needs an index, one or two nodes and a value");
        readIndex(fields[0]);
        Capacitor capacitor;
        capacitor.line = line_;
        capacitor.farads = readValue(fields.back(), spef_.faradsPerUnit, "capacitance");

        std::string a = resolve(fields[1]);
        if (fields.size() == 3) {
            if (!ofNet(a))
                fail("capacitor node " + a + " is not of net " + net_.name);
            capacitor.node = a;
        } else {
            std::string b = resolve(fields[2]);
            bool aOwn = ofNet(a);
            bool bOwn = ofNet(b);
            if (!aOwn && !bOwn)
                fail("capacitor between " + a + " and " + b + " has no node of net " + net_.name);
            capacitor.node = aOwn ? a : b;
            capacitor.other = aOwn ? b : a;
            capacitor.coupling = !(aOwn && bOwn);
        }
        net_.capacitors.push_back(capacitor);
    }

    void readResistor(const std::vector<std::string>& fields)
    {
        if (fields.size() != 4)
            fail("resistor needs an index, two nodes and a value");
        readIndex(fields[0]);
        Resistor resistor;
        resistor.line = line_;
        resistor.a = resolve(fields[1]);
        resistor.b = resolve(fields[2]);
        resistor.ohms = readValue(fields[3], spef_.ohmsPerUnit, "resistance");
        for (const std::string* node : {&resistor.a, &resistor.b})
            if (!ofNet(*node))
                fail("resistor node " + *node + " is not of net " + net_.name);
        net_.resistors.push_back(resistor);
    }

    // The driver is an output pin of an instance or an input port of the design.
    void finishNet()
    {
        std::vector<std::string> drivers;
        for (const Connection& connection : net_.connections) {
            bool drives = connection.port ? connection.direction == Direction::Input
                                          : connection.direction == Direction::Output;
            if (drives)
                drivers.push_back(connection.name);
            else
                net_.sinks.push_back(connection.name);
        }
        if (drivers.empty())
            failAt(net_.line, "net " + net_.name + " has no driver");
        if (drivers.size() > 1) {
            std::string names;
            for (const std::string& driver : drivers)
                names += " " + driver;
            failAt(net_.line, "net " + net_.name + " has " + std::to_string(drivers.size()) + " drivers:" + names);
        }
        net_.driver = drivers.front();

        // *CAP sum, with each coupling capacitor in full as OpenRCX counts it
        double sum = 0.0;
        for (const Capacitor& capacitor : net_.capacitors)
            sum += capacitor.farads;
        if (std::abs(net_.total - sum) > kTotalTolerance * sum)
            failAt(net_.line, "net " + net_.name + ": *D_NET total " + femtofarads(net_.total) + " fF differs from the " +
                                  femtofarads(sum) + " fF sum of its *CAP entries by more than 1%");

        spef_.nets.push_back(std::move(net_));
        net_ = Net{};
        section_ = Section::Between;
    }

    std::string path_;
    int line_ = 0;
    Section section_ = Section::Header;
    char delimiter_ = ':';
    double secondsPerUnit_ = 0.0;
    double henrysPerUnit_ = 0.0;
    std::map<int, std::string> names_;
    std::set<std::string> netNames_;
    std::set<std::string> pins_;
    Net net_;
    Spef spef_;
};

}  // namespace

const Net& Spef::net(const std::string& name) const
{
    for (const Net& candidate : nets)
        if (candidate.name == name)
            return candidate;
    throw Error(path + ": no net " + name);
}

Spef parseSpef(const std::string& text, const std::string& path)
{
    return Reader(path).read(text);
}

Spef readSpef(const std::string& path)
{
    return parseSpef(readFile(path), path);
}

}  // namespace ec::parasitics
