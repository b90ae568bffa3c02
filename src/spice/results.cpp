#include "spice/runner.h"

#include "core/error.h"
#include "core/text.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace ec::spice {

namespace {

// Lines ngspice 45 prints for a syntax error, a missing model or subcircuit, a failed measure,
// a singular matrix and a time step too small. Some of them are only warnings to ngspice,
// for example an invalid element line that it skips.
bool isErrorLine(const std::string& line)
{
    std::string text = toLower(trim(line));
    if (startsWith(text, "error"))
        return true;
    static const char* const markers[] = {
        "fatal error",
        "timestep too small",
        "singular matrix",
        "simulation(s) aborted",
        "simulation interrupted",
        "no simulations run",
        "can't find model",
        "is not a valid",
        "unknown subckt",
    };
    for (const char* marker : markers)
        if (text.find(marker) != std::string::npos)
            return true;
    return text.size() > 7 && text.compare(text.size() - 7, 7, "failed!") == 0;
}

// A transient that a `stop when` breakpoint of the deck ended prints "condition met", a line of
// doAnalyses and "simulation interrupted". That interrupt is the deck's own, and any other is an
// error. The doAnalyses line is "pause requested", or the operating point's stale message
// ("Too many iterations without convergence") where gmin stepping found that point; the
// measurements then equal those of the same deck run to its end.
class StopTracker {
public:
    bool expected(const std::string& line)
    {
        std::string text = toLower(trim(line));
        if (text.empty())
            return false;
        if (text.find("condition met: stop") != std::string::npos) {
            met_ = true;
            return false;
        }
        if (met_ && startsWith(text, "doanalyses:"))
            return false;
        bool ours = met_ && text.find("simulation interrupted") != std::string::npos;
        met_ = false;
        return ours;
    }

private:
    bool met_ = false;
};

}  // namespace

std::string firstErrorLine(const std::string& log)
{
    StopTracker stops;
    for (const std::string& line : split(log, '\n'))
        if (!stops.expected(line) && isErrorLine(line))
            return trim(line);
    return "";
}

std::map<std::string, double> parseResults(const std::string& log, const std::vector<std::string>& declared)
{
    std::map<std::string, std::string> byLowerName;
    for (const std::string& name : declared)
        byLowerName[toLower(name)] = name;

    std::map<std::string, double> values;
    StopTracker stops;
    for (const std::string& line : split(log, '\n')) {
        if (!stops.expected(line) && isErrorLine(line))
            throw Error("ngspice error: " + trim(line));

        size_t equals = line.find('=');
        if (equals == std::string::npos)
            continue;
        std::vector<std::string> left = splitWhitespace(line.substr(0, equals));
        if (left.size() != 1)
            continue;
        auto found = byLowerName.find(toLower(left[0]));
        if (found == byLowerName.end())
            continue;
        const std::string& name = found->second;

        // the first field after '=', so measure lines with targ= and trig= count too
        std::vector<std::string> right = splitWhitespace(line.substr(equals + 1));
        if (right.empty())
            throw Error("result " + name + " has no value: '" + trim(line) + "'");
        const std::string& field = right[0];
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(field.c_str(), &end);
        if (end != field.c_str() + field.size() || errno == ERANGE || !std::isfinite(value))
            throw Error("result " + name + " is not a finite number: '" + trim(line) + "'");

        auto [entry, inserted] = values.emplace(name, value);
        if (!inserted && entry->second != value)
            throw Error("result " + name + " printed twice with different values (" +
                        formatNumber(entry->second) + " and " + formatNumber(value) + ")");
    }

    std::string missing;
    for (const std::string& name : declared)
        if (!values.count(name))
            missing += " " + name;
    if (!missing.empty())
        throw Error("results missing:" + missing);
    return values;
}

}  // namespace ec::spice
