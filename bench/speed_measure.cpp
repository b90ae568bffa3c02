#include "speed_measure.h"

#include "core/error.h"
#include "core/text.h"
#include "spice/process.h"
#include "timing/calibrate.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iterator>
#include <utility>

namespace ec::bench {

namespace {

std::string engineering(double value, const char* unit)
{
    static const std::pair<double, const char*> prefixes[] = {
        {1e3, "k"}, {1.0, ""}, {1e-9, "n"}, {1e-12, "p"}, {1e-15, "f"}};
    size_t i = 0;
    while (i + 1 < std::size(prefixes) && std::fabs(value) < 0.999 * prefixes[i].first)
        ++i;
    char text[32];
    std::snprintf(text, sizeof text, "%g%s%s", value / prefixes[i].first, prefixes[i].second, unit);
    return text;
}

bool hasOneThreadSetting(const std::string& text)
{
    for (const std::string& line : split(text, '\n')) {
        std::string joined;
        for (const std::string& word : splitWhitespace(toLower(line)))
            joined += word;
        if (joined == "setnum_threads=1")
            return true;
    }
    return false;
}

}  // namespace

std::string pointLabel(const timing::ArcPoint& point)
{
    std::string label = engineering(point.slew, "s") + "_" + engineering(point.load.c1, "F");
    if (point.load.r > 0.0)
        label += "_" + engineering(point.load.r, "Ohm") + "_" + engineering(point.load.c2, "F");
    return label;
}

std::vector<BenchPoint> benchPoints(double driveMultiple)
{
    std::vector<timing::ArcPoint> points;
    for (double slew : {timing::kMinSlew, timing::kMaxSlew})
        for (double load : {timing::kMinLoad, timing::kMaxLoad * driveMultiple}) {
            timing::ArcPoint point;
            point.slew = slew;
            point.load.c1 = load;
            points.push_back(point);
        }

    // pi loads
    struct Pi {
        double slew, c1, r, c2;
    };
    for (const Pi& pi : {Pi{10e-12, 0.5e-15, 5e3, 300e-15}, Pi{650e-12, 4e-15, 2e3, 20e-15},
                         Pi{100e-12, 5e-15, 1e3, 50e-15}}) {
        timing::ArcPoint point;
        point.slew = pi.slew;
        point.load = {pi.c1, pi.r, pi.c2};
        points.push_back(point);
    }

    std::vector<BenchPoint> named;
    for (const timing::ArcPoint& point : points)
        named.push_back({pointLabel(point), point});
    return named;
}

double spiceCpuSeconds(const spice::Deck& deck, const std::string& folder)
{
    if (!hasOneThreadSetting(deck.text))
        throw Error("deck " + deck.name + " lacks 'set num_threads=1'");
    writeFileAtomic(folder + "/deck.sp", deck.text);
    long limit = std::max(1L, static_cast<long>(std::ceil(10.0 * deck.expectedCpuSeconds)));
    spice::ProcessStatus status = spice::runProcess({"ngspice", "-b", "deck.sp"}, folder, "deck.log",
                                                    {{"PDK", "ihp-sg13g2"}, {"OMP_NUM_THREADS", "1"}}, limit);
    std::string log = readFile(folder + "/deck.log");
    if (status.signal != 0)
        throw Error("deck " + deck.name + ": ngspice ended by signal " + std::to_string(status.signal));
    if (status.exitCode != 0)
        throw Error("deck " + deck.name + ": ngspice exited with status " + std::to_string(status.exitCode) + " " +
                    spice::firstErrorLine(log));
    spice::parseResults(log, deck.results);
    return status.cpuSeconds;
}

double transientSeconds(double onceSeconds, double copiesSeconds, size_t copies)
{
    if (copies < 2)
        throw Error("the longer deck needs at least two copies of the point");
    double transient = (copiesSeconds - onceSeconds) / static_cast<double>(copies - 1);
    if (!(transient > 0.0))
        throw Error("the deck with " + std::to_string(copies) + " copies took " + formatNumber(copiesSeconds) +
                    " s, not more than the single point's " + formatNumber(onceSeconds) + " s");
    return transient;
}

RatioTable ratioTable(const std::vector<RatioRow>& rows, const std::map<std::string, double>& seconds)
{
    auto lookup = [&](const std::string& name, double& value) {
        auto found = seconds.find(name);
        if (found == seconds.end())
            return false;
        if (!(found->second > 0.0))
            throw Error("run " + name + " took " + formatNumber(found->second) + " s");
        value = found->second;
        return true;
    };

    RatioTable table;
    char line[256];
    std::snprintf(line, sizeof line, "%-28s %-26s %12s %12s %8s\n", "transition", "point", "closed_us", "ngspice_ms",
                  "ratio");
    table.text += line;
    std::vector<std::string> cells;
    std::map<std::string, double> cellClosed, cellSpice;
    std::map<std::string, bool> cellComplete;
    for (const RatioRow& row : rows) {
        if (!cellComplete.count(row.cell)) {
            cells.push_back(row.cell);
            cellComplete[row.cell] = true;
        }
        double closed = 0.0, spice = 0.0;
        if (!lookup(row.closedName, closed) || !lookup(row.spiceName, spice)) {
            std::snprintf(line, sizeof line, "%-28s %-26s %12s %12s %8s\n", row.transition.c_str(), row.point.c_str(),
                          "-", "-", "not run");
            table.text += line;
            cellComplete[row.cell] = false;
            table.complete = false;
            continue;
        }
        std::snprintf(line, sizeof line, "%-28s %-26s %12.2f %12.2f %8.0f\n", row.transition.c_str(),
                      row.point.c_str(), closed * 1e6, spice * 1e3, spice / closed);
        table.text += line;
        cellClosed[row.cell] += closed;
        cellSpice[row.cell] += spice;
    }

    std::snprintf(line, sizeof line, "\n%-55s %12s %12s %8s\n", "cell, sums over its points", "closed_us",
                  "ngspice_ms", "ratio");
    table.text += line;
    for (const std::string& cell : cells) {
        if (cellComplete[cell])
            std::snprintf(line, sizeof line, "%-55s %12.2f %12.2f %8.0f\n", cell.c_str(), cellClosed[cell] * 1e6,
                          cellSpice[cell] * 1e3, cellSpice[cell] / cellClosed[cell]);
        else
            std::snprintf(line, sizeof line, "%-55s %12s %12s %8s\n", cell.c_str(), "-", "-", "not run");
        table.text += line;
    }
    return table;
}

}  // namespace ec::bench
