#include "timing/unseen.h"

#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>

namespace ec::timing {

namespace {

bool within(double value, double reference)
{
    if (value == reference)
        return true;
    return std::fabs(value - reference) <= 0.1 * std::fabs(reference);
}

std::string kilohms(double ohms)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", ohms * 1e-3);
    return text;
}

std::string femtofarads(double farads)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", farads * 1e15);
    return text;
}

}  // namespace

bool nearTraining(const ArcPoint& point, const std::vector<ArcPoint>& training)
{
    for (const ArcPoint& other : training)
        if (within(point.slew, other.slew) && within(point.load.c1, other.load.c1) &&
            within(point.load.r, other.load.r) && within(point.load.c2, other.load.c2))
            return true;
    return false;
}

std::vector<ArcPoint> unseenPoints(double driveMultiple, const std::vector<ArcPoint>& training, std::uint32_t seed)
{
    const double maxLoad = kMaxLoad * driveMultiple;
    std::vector<ArcPoint> points;
    for (double slew : {kMinSlew, kMaxSlew})
        for (double load : {kMinLoad, maxLoad}) {
            ArcPoint point;
            point.slew = slew;
            point.load.c1 = load;
            points.push_back(point);
        }

    // Draws that land near a training point are drawn again, so the seed alone fixes the set.
    Draw draw(seed);
    auto drawn = [&](auto make) {
        for (int attempt = 0; attempt < 1000; ++attempt) {
            ArcPoint point = make();
            if (!nearTraining(point, training))
                return point;
        }
        throw Error("unseen points: no draw lies 10% away from the training points");
    };
    for (int k = 0; k < 4; ++k)
        points.push_back(drawn([&] {
            ArcPoint point;
            point.slew = draw.logUniform(kMinSlew, kMaxSlew);
            point.load.c1 = draw.logUniform(kMinLoad, maxLoad);
            return point;
        }));
    points.push_back(drawn([&] {
        ArcPoint point;
        point.slew = draw.logUniform(kMinSlew, kMaxSlew);
        point.load.c1 = draw.logUniform(kMinLoad, 2e-15);
        point.load.r = draw.logUniform(3e3, 10e3);
        point.load.c2 = draw.logUniform(200e-15, std::max(300e-15, maxLoad));
        return point;
    }));
    for (int k = 0; k < 7; ++k)
        points.push_back(drawn([&] {
            ArcPoint point;
            point.slew = draw.logUniform(kMinSlew, kMaxSlew);
            point.load.c1 = draw.logUniform(kMinLoad, 50e-15 * driveMultiple);
            point.load.r = draw.logUniform(100.0, 10e3);
            point.load.c2 = draw.logUniform(5e-15, maxLoad);
            return point;
        }));
    return points;
}

std::vector<ArcPoint> bandPoints(double driveMultiple, const std::vector<ArcPoint>& training, std::uint32_t seed)
{
    if (!(bandMaxLoad(driveMultiple) > kMinLoad))
        throw Error("unseen points: the band's load range is empty at a drive multiple of " + formatNumber(driveMultiple));
    Draw draw(seed);
    std::vector<ArcPoint> points;
    for (int k = 0; k < kBandPoints; ++k) {
        int attempt = 0;
        for (; attempt < 1000; ++attempt) {
            ArcPoint point;
            point.slew = draw.logUniform(kBandMinSlew, kBandMaxSlew);
            point.load.c1 = draw.logUniform(kMinLoad, bandMaxLoad(driveMultiple));
            if (!nearTraining(point, training)) {
                points.push_back(point);
                break;
            }
        }
        if (attempt == 1000)
            throw Error("unseen points: no band draw lies 10% away from the training points");
    }
    return points;
}

namespace {

// FNV-1a of the transition key, so that each transition draws its own points and a new cell
// leaves the points of the others as they were.
std::uint32_t keyHash(const std::string& key)
{
    std::uint32_t hash = 2166136261u;
    for (unsigned char c : key) {
        hash ^= c;
        hash *= 16777619u;
    }
    return hash;
}

}  // namespace

std::vector<ArcPoint> transitionUnseenPoints(const std::string& key, double driveMultiple,
                                             const std::vector<FiledPoint>& filed)
{
    std::vector<ArcPoint> points =
        unseenPoints(driveMultiple, baseTrainingPoints(driveMultiple, kTrainingSeed), kUnseenSeed ^ keyHash(key));
    std::vector<ArcPoint> training = trainingPoints(driveMultiple, kTrainingSeed);
    std::vector<ArcPoint> band = bandPoints(driveMultiple, training, kBandSeed ^ keyHash(key));
    points.insert(points.end(), band.begin(), band.end());

    for (const FiledPoint& entry : filed) {
        if (entry.transition != key)
            continue;
        const ArcPoint& point = entry.point;
        double load = point.load.c1 + point.load.c2;
        if (point.slew < kMinSlew || point.slew > kMaxSlew)
            throw Error(entry.where + ": slew " + formatNumber(point.slew) + " s lies outside the tables' " +
                        formatNumber(kMinSlew) + " to " + formatNumber(kMaxSlew) + " s");
        if (load < kMinLoad || load > kMaxLoad * driveMultiple)
            throw Error(entry.where + ": load " + formatNumber(load) + " F lies outside the tables' " +
                        formatNumber(kMinLoad) + " to " + formatNumber(kMaxLoad * driveMultiple) + " F");
        if (nearTraining(point, training))
            throw Error(entry.where + ": the point lies within 10% of a training point of " + key +
                        " in every axis, so it is not unseen");
        points.push_back(point);
    }
    return points;
}

std::vector<FiledPoint> parseFiledPoints(const std::string& text, const std::string& path)
{
    std::vector<FiledPoint> filed;
    for (const ContentLine& content : contentLines(text)) {
        const std::string& line = content.text;
        std::string where = path + ":" + std::to_string(content.number);
        std::vector<std::string> fields = splitWhitespace(line);
        if (fields.size() != 3 && fields.size() != 5)
            throw Error(where + ": expected 'transition slew c1' or 'transition slew c1 r c2', got '" + line + "'");
        FiledPoint entry{fields[0], {}, where};
        entry.point.slew = parseNumber(fields[1], where);
        entry.point.load.c1 = parseNumber(fields[2], where);
        if (fields.size() == 5) {
            entry.point.load.r = parseNumber(fields[3], where);
            entry.point.load.c2 = parseNumber(fields[4], where);
            if (!(entry.point.load.r > 0.0 && entry.point.load.c2 > 0.0))
                throw Error(where + ": a π needs R and C2 above zero");
        }
        if (!(entry.point.load.c1 > 0.0))
            throw Error(where + ": C1 must be above zero");
        for (const FiledPoint& other : filed)
            if (other.transition == entry.transition && other.point.slew == entry.point.slew &&
                other.point.load.c1 == entry.point.load.c1 && other.point.load.r == entry.point.load.r &&
                other.point.load.c2 == entry.point.load.c2)
                throw Error(where + ": the same point is filed at " + other.where);
        filed.push_back(entry);
    }
    return filed;
}

std::vector<std::string> filedTransitions(const std::vector<FiledPoint>& filed)
{
    std::vector<std::string> keys;
    for (const FiledPoint& entry : filed)
        if (std::find(keys.begin(), keys.end(), entry.transition) == keys.end())
            keys.push_back(entry.transition);
    return keys;
}

std::string pointId(size_t index)
{
    return (index < 10 ? "p0" : "p") + std::to_string(index);
}

std::string transitionFileStem(const std::string& transition)
{
    std::string stem;
    for (char c : transition)
        stem += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    return stem;
}

std::string unseenSpef(const std::string& transition, const std::string& output, const std::vector<ArcPoint>& points)
{
    std::string text = "// Written by extractcalc unseen: the unseen loads of " + transition +
                       ", one net a point, R in kOhm.\n"
                       "*SPEF \"ieee 1481-1999\"\n*DESIGN \"" + transitionFileStem(transition) + "\"\n"
                       "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n"
                       "*R_UNIT 1 KOHM\n*L_UNIT 1 HENRY\n\n";
    for (size_t i = 0; i < points.size(); ++i) {
        const PiLoad& load = points[i].load;
        bool pi = load.r > 0.0 && load.c2 > 0.0;
        std::string net = pointId(i);
        text += "*D_NET " + net + " " + femtofarads(load.c1 + load.c2) + "\n*CONN\n*I dut:" + output + " O\n";
        if (pi)
            text += "*I sink:A I\n";
        text += "*CAP\n1 dut:" + output + " " + femtofarads(load.c1) + "\n";
        if (pi)
            text += "2 sink:A " + femtofarads(load.c2) + "\n*RES\n1 dut:" + output + " sink:A " + kilohms(load.r) + "\n";
        text += "*END\n\n";
    }
    return text;
}

std::string unseenElements(const std::string& transition, const std::vector<ArcPoint>& points)
{
    std::string text = "* Written by extractcalc unseen: the unseen loads of " + transition +
                       " as literal elements, in ohms and farads\n";
    for (size_t i = 0; i < points.size(); ++i) {
        const PiLoad& load = points[i].load;
        bool pi = load.r > 0.0 && load.c2 > 0.0;
        text += ".subckt load_" + pointId(i) + (pi ? " out far\n" : " out\n");
        text += "c1 out 0 " + formatNumber(load.c1) + "\n";
        if (pi)
            text += "r1 out far " + formatNumber(load.r) + "\nc2 far 0 " + formatNumber(load.c2) + "\n";
        text += ".ends\n";
    }
    return text;
}

std::string formatUnseenList(const std::vector<UnseenEntry>& entries, const std::string& generator)
{
    std::string text = "# Written by " + generator + "\n# transition point slew_s load\n";
    for (const UnseenEntry& entry : entries)
        text += entry.transition + " " + entry.id + " " + formatNumber(entry.slew) + " " + (entry.pi ? "pi" : "lumped") +
                "\n";
    return text;
}

std::vector<UnseenEntry> parseUnseenList(const std::string& text, const std::string& path)
{
    std::vector<UnseenEntry> entries;
    std::set<std::string> seen;
    for (const ContentLine& content : contentLines(text)) {
        const std::string& line = content.text;
        std::string where = path + ":" + std::to_string(content.number);
        std::vector<std::string> fields = splitWhitespace(line);
        if (fields.size() != 4 || (fields[3] != "pi" && fields[3] != "lumped"))
            throw Error(where + ": expected 'transition point slew lumped|pi', got '" + line + "'");
        UnseenEntry entry{fields[0], fields[1], parseNumber(fields[2], where), fields[3] == "pi", content.number};
        if (!(entry.slew >= 0.0))
            throw Error(where + ": the slew must not be negative");
        if (!seen.insert(entry.transition + " " + entry.id).second)
            throw Error(where + ": point " + entry.id + " of " + entry.transition + " is listed twice");
        entries.push_back(entry);
    }
    if (entries.empty())
        throw Error(path + ": no unseen points");
    return entries;
}

}  // namespace ec::timing
