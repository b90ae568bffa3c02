#pragma once

#include "timing/arc_deck.h"
#include "timing/calibrate.h"

#include <cstdint>
#include <string>
#include <vector>

namespace ec::timing {

// The unseen points of one transition: 8 lumped and 8 π loads that calibration never saw, drawn
// with their own seed. The lumped ones start with the four corners of the slew and load range,
// and the first π is shielded (C1 under 2 fF, R over 3 kOhm, C2 over 200 fF).
constexpr std::uint32_t kUnseenSeed = 20261220u;
std::vector<ArcPoint> unseenPoints(double driveMultiple, const std::vector<ArcPoint>& training, std::uint32_t seed);

// At least three lumped points in the band of moderate slews into light loads (inBand), drawn with
// a seed of their own and appended to the first set, each 10% away from every training point.
constexpr std::uint32_t kBandSeed = 20261221u;
constexpr int kBandPoints = 3;
std::vector<ArcPoint> bandPoints(double driveMultiple, const std::vector<ArcPoint>& training, std::uint32_t seed);

// A point filed against one transition where a check outside the drawn set found a miss. It must
// lie inside the tables' range and 10% away from every training point.
struct FiledPoint {
    std::string transition;
    ArcPoint point;
    std::string where;  // file and line
};
// Lines of 'transition slew_s c1_F' for a lumped load or 'transition slew_s c1_F r_ohm c2_F' for a
// π. Error with file and line for a garbled line or a point listed twice. No lines is no points.
std::vector<FiledPoint> parseFiledPoints(const std::string& text, const std::string& path);
// The transitions that the filed points name, once each.
std::vector<std::string> filedTransitions(const std::vector<FiledPoint>& filed);

// The whole set of one transition: the first draw, made against the base training points, the
// band points after it, and the points filed against it last. `key` seeds both draws.
std::vector<ArcPoint> transitionUnseenPoints(const std::string& key, double driveMultiple,
                                             const std::vector<FiledPoint>& filed);

// True when some training point lies within 10% of `point` in every axis (slew, C1, R, C2).
bool nearTraining(const ArcPoint& point, const std::vector<ArcPoint>& training);

// One transition's points as a SPEF of one net a point, named by its id, driven by dut:<output>,
// with R in kOhm and C in fF: the calculator reads the load from here.
std::string unseenSpef(const std::string& transition, const std::string& output, const std::vector<ArcPoint>& points);

// The same loads as literal element lines in ohms and farads, one subcircuit a point, named
// load_<id>, with ports out (and far for a π): the reference decks include these unchanged.
std::string unseenElements(const std::string& transition, const std::vector<ArcPoint>& points);

std::string pointId(size_t index);

// One line of the committed list: transition key, point id, Liberty slew in s, and whether the
// load is a π. The loads themselves come from the SPEF and element files of the transition.
struct UnseenEntry {
    std::string transition;
    std::string id;
    double slew = 0.0;
    bool pi = false;
    int line = 0;
};
std::string formatUnseenList(const std::vector<UnseenEntry>& entries, const std::string& generator);
// Error with file and line for a garbled line or a point listed twice.
std::vector<UnseenEntry> parseUnseenList(const std::string& text, const std::string& path);

// File name stem of a transition's SPEF and element files.
std::string transitionFileStem(const std::string& transition);

}  // namespace ec::timing
