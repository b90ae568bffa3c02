#pragma once

#include "core/corner.h"
#include "device/fit.h"
#include "device/model_file.h"
#include "spice/runner.h"

#include <string>
#include <vector>

namespace ec::device {

constexpr double kSweepStep = 0.02;         // V
constexpr double kChargeBound = 0.03;       // worst charge error at held-out geometries
constexpr double kDiffusionExtent = 0.34e-6; // m, the kit's z1 for one finger
constexpr double kDenseDrain = 0.2;          // V, below it the fit takes every |Vds| step

// |Vgs| and |Vds| grid from 0 to 1.1 VDD in 20 mV steps. Index is gate * count + drain.
struct BiasGrid {
    int count = 0;
    double step = kSweepStep;
    double voltage(int i) const { return i * step; }
    int index(int gate, int drain) const { return gate * count + drain; }
    int size() const { return count * count; }
};
BiasGrid biasGrid(const Corner& corner);

// Within each |Vgs| row a fixed, seeded quarter of the |Vds| points, so every gate band (the one
// around threshold too) keeps points out of the fit. True marks a held-out point.
std::vector<bool> heldOutBias(const BiasGrid& grid);

// The points that the fit takes: of the points not held out, those on every second |Vgs| step and
// on every second |Vds| step, with every |Vds| step below kDenseDrain, where the current is
// smallest beside the bound's share of the on current. Training on every step cost four times the
// CPU and met the same bounds. True marks a point of the fit; playback checks every other point.
std::vector<bool> fittedBias(const BiasGrid& grid);

// A kind to extract: a single device, or a stack of `height` devices of one width and length in
// series, switching at `position` from the rail, the others' gates held at the full supply.
struct KindSpec {
    std::string name;        // nmos, pmos, nmos2_1
    Type type = Type::Nmos;
    std::string subcircuit;  // sg13_lv_nmos
    int height = 1;
    int position = 1;
    bool stack() const { return height > 1; }
};
KindSpec kindSpec(const std::string& name);

// The single devices and every kind that the covered cells' series paths switch through, from
// the netlist copies in <buildDir>/netlists, sorted by name.
std::vector<std::string> cellKinds(const std::string& buildDir);

// SHA-256 of the sources and deck templates that decide a fitted law.
std::string fitCodeHash();

std::vector<double> trainingWidths();   // m
std::vector<double> heldOutWidths();    // m
std::vector<double> sweepLengths();     // m

// The I-V deck of one geometry with `device` as its instance lines between nodes d, g and s.
spice::Deck ivDeck(const std::string& name, const Corner& corner, Type type, const std::string& device,
                   const BiasGrid& grid);
// Instance lines of a kind between d, g and s. A stack's other gates sit on a node held at the full
// supply, and every bulk is on the rail.
std::string deviceLines(const KindSpec& kind, const Geometry& geometry, double vdd);
// Current magnitudes of an I-V deck, one per grid point. Throws when the sweep length is wrong.
std::vector<double> ivCurrents(const spice::DeckResult& result, const BiasGrid& grid);

// Training points of one geometry: the grid points that fittedBias marks.
std::vector<IvPoint> trainingPoints(const Geometry& geometry, const std::vector<double>& currents,
                                    const BiasGrid& grid, double vdd);

struct PointError {
    double ratio = 0.0;     // error over the allowed error
    double percent = 0.0;   // error in percent of the local current
    std::string where;      // geometry and bias
};
// The point with the largest ratio; the first one of equal ratios. Throws on an empty list.
PointError worstError(const std::vector<PointError>& errors);

struct PlaybackSummary {
    std::vector<PointError> spice;   // B source against the device, per checked point
    std::vector<PointError> own;     // our arithmetic against the device
    double lawDisagreement = 0.0;    // largest |B source - own law| over the allowed error
    // B source against the device in the regions of deepLinear and nearThreshold, with the
    // relative error as the ratio
    std::vector<PointError> deepLinear;
    std::vector<PointError> nearThreshold;
};

// The worse of a playback's two worst points, the B source's on a tie.
PointError worstPlayback(const PlaybackSummary& playback);
// That point as a model file header gives a kind or law that missed its bound.
std::string missFigure(const PlaybackSummary& playback);
// Adds a point with a current to the regions of deepLinear and nearThreshold that hold it, with the
// relative error of `law` against the point's current.
void addRegionPoint(PlaybackSummary& playback, const IvPoint& point, double law, const std::string& where, double vdd);
// The report lines of a playback from its histogram to its parameters on a bound.
std::string playbackLines(const PlaybackSummary& playback, const std::string& name, const CurrentLaw& law);

// The worst relative error of a region, "no point" for an empty one.
std::string regionFigure(const std::vector<PointError>& errors);
// The report lines of both regions of a playback.
std::string regionLines(const PlaybackSummary& playback);
// The report lines of the parameters of a law that lie on a bound, or one that says none does.
std::string boundLines(const std::string& name, const CurrentLaw& law);

struct ChargeCheck {
    std::string quantity;   // gate, miller, junction
    std::string where;
    double measured = 0.0;  // F
    double model = 0.0;     // F
    double error() const { return (model - measured) / measured; }
};

struct KindResult {
    KindSpec spec;
    DeviceKind kind;
    LawFit fit;                          // empty when a committed law is played back
    PlaybackSummary playback;
    std::vector<ChargeCheck> charges;   // held-out geometries, single devices only
    bool lawMet = false;
    bool chargeMet = false;
};

// The law of a path of unequal levels (device/unequal_kind.h).
struct UnequalKindResult {
    UnequalLaw law;
    std::string path;          // "sg13g2_a21oi_1 pull-up of B1 to Y with A1=0 A2=0"
    std::string levels;        // "w=2.24u/2 l=0.13u, w=1.12u/1 l=0.13u, switching at 2"
    LawFit fit;                // empty when a committed law is played back
    PlaybackSummary playback;  // the points that the fit left out
    bool lawMet = false;
};

struct ExtractResult {
    Corner corner;
    DeviceModel model;
    std::vector<KindResult> kinds;
    std::vector<UnequalKindResult> unequal;   // none for a run with --kinds
    int gateStride = 1;                 // every gate row of the bias grid, or every n-th
    bool fitted = true;                 // false: the playback of a committed model
};

struct ExtractOptions {
    int workers = 0;
    std::string buildDir = "build";
    std::string command;              // as typed, for the model file header
    std::vector<std::string> kinds;   // the kinds to extract, empty for every kind of cellKinds
};

// The kinds of `all` that `wanted` names, in the order of `all`, or all of them for an empty list.
// Error for a wanted kind that `all` lacks or a kind named twice.
std::vector<std::string> chosenKinds(const std::vector<std::string>& all, const std::vector<std::string>& wanted);

// Sweeps, fits and plays back every kind of cellKinds, or those of options.kinds, and the law of
// every path of unequal levels in the covered cells unless options.kinds names some. Throws Error
// naming every failed deck when any deck fails.
ExtractResult extractCorner(const Corner& corner, const ExtractOptions& options);

// Plays the laws of a committed model back at every `gateStride`-th gate row of the points the fit
// left out, for every kind of cellKinds, and each unequal law on every point its fit left out. The
// model must name this corner, the current kit stamp and fitting code, and hold every kind and
// unequal law, or it is an Error with its file and line.
ExtractResult playbackModel(const Corner& corner, const DeviceModel& model, const ExtractOptions& options,
                            int gateStride);

// The rows of a model file header that must equal the current ones; empty when they do.
std::vector<std::string> staleHeader(const DeviceModel& model);

std::string formatReport(const ExtractResult& result);
std::string histogram(const std::vector<PointError>& errors);

}  // namespace ec::device
