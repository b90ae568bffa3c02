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

struct KindSpec {
    std::string name;        // nmos, pmos
    Type type = Type::Nmos;
    std::string subcircuit;  // sg13_lv_nmos
};
const std::vector<KindSpec>& singleKinds();

std::vector<double> trainingWidths();   // m
std::vector<double> heldOutWidths();    // m
std::vector<double> sweepLengths();     // m

// The I-V deck of one geometry with `device` as its instance line (nodes d, g, s, bulk on s).
spice::Deck ivDeck(const std::string& name, const Corner& corner, Type type, const std::string& device,
                   const BiasGrid& grid);
std::string deviceLine(const KindSpec& kind, const Geometry& geometry);
// Current magnitudes of an I-V deck, one per grid point. Throws when the sweep length is wrong.
std::vector<double> ivCurrents(const spice::DeckResult& result, const BiasGrid& grid);

// Training points of one geometry: the grid minus the held-out bias points.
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
};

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
    LawFit fit;
    PlaybackSummary playback;
    std::vector<ChargeCheck> charges;   // held-out geometries
    bool lawMet = false;
    bool chargeMet = false;
};

struct ExtractResult {
    Corner corner;
    DeviceModel model;
    std::vector<KindResult> kinds;
};

struct ExtractOptions {
    int workers = 0;
    std::string buildDir = "build";
    std::string command;   // as typed, for the model file header
};

// Sweeps, fits, plays back and writes build/models/<corner>.model and the report. Throws Error
// naming every failed deck when any deck fails.
ExtractResult extractCorner(const Corner& corner, const ExtractOptions& options);

std::string formatReport(const ExtractResult& result);
std::string histogram(const std::vector<PointError>& errors);

}  // namespace ec::device
