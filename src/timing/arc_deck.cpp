#include "timing/arc_deck.h"

#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <sstream>

namespace ec::timing {

namespace {

double slewSpan(const Thresholds& thresholds, Edge edge)
{
    return edge == Edge::Rise ? thresholds.slewUpperRise - thresholds.slewLowerRise
                              : thresholds.slewUpperFall - thresholds.slewLowerFall;
}

double rampTime(const ArcPoint& point, const Thresholds& thresholds, Edge inputEdge)
{
    return point.slew * thresholds.slewDerate / slewSpan(thresholds, inputEdge);
}

bool isLumped(const PiLoad& load)
{
    return load.r < spice::kMergeOhms || load.c2 <= 0.0;
}

const char* direction(Edge edge)
{
    return edge == Edge::Rise ? "rise" : "fall";
}

double settleTime(const ArcPoint& point)
{
    constexpr double kWeakDrive = 10e3;
    double total = point.load.c1 + point.load.c2 + 5e-15;
    return 10.0 * (kWeakDrive * total + point.load.r * point.load.c2) + 200e-12;
}

// Trigger and target lines of one measurement of delay and slew at `node`.
void measureLines(std::ostringstream& out, const std::string& suffix, const std::string& node,
                  const ArcSetup& setup, double vdd)
{
    const Thresholds& th = setup.thresholds;
    bool inputRise = setup.inputEdge == Edge::Rise;
    bool outputRise = setup.outputEdge == Edge::Rise;
    double inputLevel = vdd * (inputRise ? th.inputRise : th.inputFall);
    double outputLevel = vdd * (outputRise ? th.outputRise : th.outputFall);
    double lower = vdd * (outputRise ? th.slewLowerRise : th.slewLowerFall);
    double upper = vdd * (outputRise ? th.slewUpperRise : th.slewUpperFall);
    const char* outDir = direction(setup.outputEdge);

    out << "meas tran delay" << suffix << " trig v(in) val=" << formatNumber(inputLevel) << ' '
        << direction(setup.inputEdge) << "=1 targ v(" << node << ") val=" << formatNumber(outputLevel)
        << ' ' << outDir << "=1\n";
    double first = outputRise ? lower : upper;
    double second = outputRise ? upper : lower;
    out << "meas tran slew" << suffix << " trig v(" << node << ") val=" << formatNumber(first) << ' '
        << outDir << "=1 targ v(" << node << ") val=" << formatNumber(second) << ' ' << outDir << "=1\n";
}

}  // namespace

double maxTimeStep(const ArcPoint& point, Edge inputEdge, const Thresholds& thresholds, double stepScale)
{
    constexpr double kFastDrive = 3e3;
    double ramp = rampTime(point, thresholds, inputEdge);
    double output = kFastDrive * (point.load.c1 + point.load.c2) + 5e-12;
    // The ramp's corners are breakpoints of the transient, so a ramp much faster than the output
    // edge needs no step of its own over the whole settling time. The fastest output edge is the
    // driving point's, which C1 alone loads.
    double driving = kFastDrive * point.load.c1 + 5e-12;
    double step = std::max(std::min(ramp, output) / 50.0, driving / 200.0);
    return std::max(0.02e-12, step) * stepScale;
}

namespace {

// The circuit fields of a deck: supply, side inputs held, the input ramp's levels and the cell.
std::map<std::string, std::string> circuitFields(const ArcSetup& setup)
{
    double vdd = setup.corner.vdd;
    std::ostringstream portLine;
    for (const std::string& port : setup.ports) {
        if (port == setup.inputPin)
            portLine << "in ";
        else if (port == setup.outputPin)
            portLine << "out ";
        else if (port == "VDD" || port == "VSS")
            portLine << toLower(port) << ' ';
        else if (setup.sidePins.count(port))
            portLine << "side_" << port << ' ';
        else
            throw Error(setup.cell + ": port " + port + " has no level in this arc");
    }
    std::ostringstream sides;
    for (const auto& [pin, high] : setup.sidePins)
        sides << "vside_" << pin << " side_" << pin << " 0 " << (high ? formatNumber(vdd) : "0") << '\n';
    return {
        {"section", setup.corner.section()},
        {"temperature", formatNumber(setup.corner.temperature)},
        {"netlist", setup.netlist},
        {"vdd", formatNumber(vdd)},
        {"side_sources", sides.str()},
        {"input_start", setup.inputEdge == Edge::Rise ? "0" : formatNumber(vdd)},
        {"input_end", setup.inputEdge == Edge::Rise ? formatNumber(vdd) : "0"},
        {"ports", trim(portLine.str())},
        {"cell", setup.cell},
    };
}

}  // namespace

std::string stopLine(const ArcSetup& setup, const std::string& node)
{
    const Thresholds& th = setup.thresholds;
    double level = 0.0;
    if (setup.outputEdge == Edge::Rise) {
        double last = std::max({th.outputRise, th.slewLowerRise, th.slewUpperRise});
        level = last + 0.5 * (1.0 - last);
    } else {
        level = 0.5 * std::min({th.outputFall, th.slewLowerFall, th.slewUpperFall});
    }
    return "stop when v(" + node + ") " + (setup.outputEdge == Edge::Rise ? "> " : "< ") +
           formatNumber(level * setup.corner.vdd);
}

namespace {

// The transient and measurements of one point, after its load has been set; returns its CPU cost.
double pointLines(std::ostringstream& body, std::vector<std::string>& results, const ArcSetup& setup,
                  const ArcPoint& point, const std::string& suffix, bool hasFar, double stepScale)
{
    double ramp = rampTime(point, setup.thresholds, setup.inputEdge);
    double step = maxTimeStep(point, setup.inputEdge, setup.thresholds, stepScale);
    double stop = 20e-12 + ramp + settleTime(point);
    body << "alterparam tramp=" << formatNumber(ramp) << '\n'
         << "reset\n"
         << stopLine(setup, hasFar ? "far" : "out") << '\n'
         << "tran " << formatNumber(step) << ' ' << formatNumber(stop) << " 0 " << formatNumber(step) << '\n';
    measureLines(body, "_drv" + suffix, "out", setup, setup.corner.vdd);
    results.push_back("delay_drv" + suffix);
    results.push_back("slew_drv" + suffix);
    if (hasFar) {
        measureLines(body, "_far" + suffix, "far", setup, setup.corner.vdd);
        results.push_back("delay_far" + suffix);
        results.push_back("slew_far" + suffix);
    }
    body << "destroy all\ndelete all\n";
    return 0.002 * stop / step;
}

}  // namespace

std::vector<spice::Deck> arcDecks(const ArcSetup& setup, const std::vector<ArcPoint>& points,
                                  std::vector<std::vector<size_t>>& pointIndex,
                                  size_t pointsPerDeck, double stepScale)
{
    if (points.empty())
        throw Error("no points for " + setup.cell + " " + setup.inputPin);

    std::vector<size_t> lumped, pi;
    for (size_t i = 0; i < points.size(); ++i)
        (isLumped(points[i].load) ? lumped : pi).push_back(i);
    std::map<std::string, std::string> circuit = circuitFields(setup);

    std::vector<spice::Deck> decks;
    pointIndex.clear();
    for (int group = 0; group < 2; ++group) {
        const std::vector<size_t>& members = group == 0 ? lumped : pi;
        bool hasFar = group == 1;
        for (size_t first = 0; first < members.size(); first += pointsPerDeck) {
            size_t last = std::min(members.size(), first + pointsPerDeck);
            std::ostringstream body;
            std::vector<std::string> results;
            std::vector<size_t> index;
            double cost = 1.0;
            for (size_t k = first; k < last; ++k) {
                const ArcPoint& point = points[members[k]];
                double c1 = hasFar ? point.load.c1 : point.load.c1 + point.load.c2;
                body << "alterparam c1value=" << formatNumber(c1) << '\n';
                if (hasFar)
                    body << "alterparam rvalue=" << formatNumber(point.load.r) << '\n'
                         << "alterparam c2value=" << formatNumber(point.load.c2) << '\n';
                cost += pointLines(body, results, setup, point, "_" + std::to_string(k - first), hasFar, stepScale);
                index.push_back(members[k]);
            }
            std::map<std::string, std::string> fields = circuit;
            fields["load"] = hasFar ? "c1 out 0 {c1value}\nr1 out far {rvalue}\nc2 far 0 {c2value}"
                                    : "c1 out 0 {c1value}";
            fields["points"] = body.str();
            spice::Deck deck;
            deck.name = setup.cell + "_" + setup.inputPin + "_" + setup.outputPin + "_" +
                        direction(setup.outputEdge) + (hasFar ? "_pi" : "_lumped") + "_" +
                        std::to_string(first / pointsPerDeck) + "_" + setup.corner.name;
            deck.text = spice::render("arc_tran", fields);
            deck.results = results;
            deck.expectedCpuSeconds = cost;
            decks.push_back(deck);
            pointIndex.push_back(index);
        }
    }
    return decks;
}

spice::Deck referenceDeck(const ArcSetup& setup, const ArcPoint& point, const std::string& loadText,
                          const std::string& loadName, const std::string& name)
{
    bool hasFar = !isLumped(point.load);
    std::ostringstream body;
    std::vector<std::string> results;
    double cost = 1.0 + pointLines(body, results, setup, point, "_0", hasFar, 1.0);
    std::map<std::string, std::string> fields = circuitFields(setup);
    fields["load"] = loadText + "\nxload " + (hasFar ? "out far " : "out ") + loadName;
    fields["points"] = body.str();
    spice::Deck deck;
    deck.name = name;
    deck.text = spice::render("arc_tran", fields);
    deck.results = results;
    deck.expectedCpuSeconds = cost;
    return deck;
}

spice::Deck restDeck(const ArcSetup& setup, const std::vector<std::string>& nets, const std::string& name)
{
    if (nets.empty())
        throw Error(setup.cell + ": a rest deck needs a net to print");
    std::ostringstream levels;
    spice::Deck deck;
    for (size_t i = 0; i < nets.size(); ++i) {
        std::string result = "rest" + std::to_string(i);
        levels << "let " << result << " = v(xcell." << nets[i] << ")\nprint " << result << '\n';
        deck.results.push_back(result);
    }
    std::map<std::string, std::string> fields = circuitFields(setup);
    fields.erase("input_end");
    fields["levels"] = levels.str();
    deck.name = name;
    deck.text = spice::render("arc_op", fields);
    deck.expectedCpuSeconds = 1.0;
    return deck;
}

std::vector<ArcMeasurement> arcMeasurements(const std::vector<spice::Deck>& decks,
                                            const std::vector<spice::DeckResult>& results,
                                            const std::vector<std::vector<size_t>>& pointIndex,
                                            size_t pointCount, const Thresholds& thresholds)
{
    if (decks.size() != results.size() || decks.size() != pointIndex.size())
        throw Error("arc results do not match their decks");
    std::vector<ArcMeasurement> measured(pointCount);
    std::vector<bool> seen(pointCount, false);
    for (size_t d = 0; d < decks.size(); ++d) {
        const spice::DeckResult& result = results[d];
        if (!result.ok)
            throw Error("deck " + decks[d].name + " failed: " + result.error);
        for (size_t k = 0; k < pointIndex[d].size(); ++k) {
            std::string suffix = "_" + std::to_string(k);
            ArcMeasurement& m = measured.at(pointIndex[d][k]);
            m.delayDriving = result.value("delay_drv" + suffix);
            m.slewDriving = result.value("slew_drv" + suffix) / thresholds.slewDerate;
            if (result.values.count("delay_far" + suffix)) {
                m.hasFar = true;
                m.delayFar = result.value("delay_far" + suffix);
                m.slewFar = result.value("slew_far" + suffix) / thresholds.slewDerate;
            }
            seen[pointIndex[d][k]] = true;
        }
    }
    for (size_t i = 0; i < pointCount; ++i)
        if (!seen[i])
            throw Error("arc point " + std::to_string(i) + " has no deck");
    return measured;
}

}  // namespace ec::timing
