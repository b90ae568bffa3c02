#include "timing/stage_equations.h"

#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <cmath>

namespace ec::timing::detail {

namespace {

// Below this share of Vdsat the opening device runs on its bare law
constexpr double kFadeEnd = 0.5;
// Range of the stack kind's current over the two parts in series that an inner node path takes
constexpr double kStackScaleLow = 0.8, kStackScaleHigh = 1.25;
// Largest change of node 1's capacitance across a piece, as a share of its value at the start
constexpr double kCapacitanceStep = 0.05;
// Overdrive below which a held device's channel counts as saturated at any drain voltage, in V
constexpr double kLeastOverdrive = 1e-3;

// A negative drain voltage swaps source and drain, so the current reverses with the gate taken
// from the other terminal, and the drain voltage moves both of its arguments.
double channelCurrent(const device::SizedLaw& law, double vgs, double vds, double& slopeGate, double& slopeDrain)
{
    if (vds >= 0.0)
        return law.current(vgs, vds, slopeGate, slopeDrain);
    double current = -law.current(vgs - vds, -vds, slopeGate, slopeDrain);
    slopeDrain += slopeGate;
    slopeGate = -slopeGate;
    return current;
}

void checkFinite(double value, const std::string& what, bool positive)
{
    if (!std::isfinite(value) || value < 0.0 || (positive && value == 0.0))
        throw Error("stage: " + what + " must be " + (positive ? "positive" : "non-negative") +
                    " and finite");
}

}  // namespace

double InnerPath::upperCurrent(double vdd, double inner, double output, double& slopeInner,
                               double& slopeOutput) const
{
    double gate = 0.0, drain = 0.0;
    double current = channelCurrent(upper, cell::upperDrive(vdd, inner, body), output - inner, gate, drain);
    slopeInner = -(1.0 + body) * gate - drain;
    slopeOutput = drain;
    return current;
}

double InnerPath::lowerCurrent(double drive, double inner, double kdrive, double share, double& slopeInner,
                               double& slopeDrive) const
{
    double gate = 0.0, drain = 0.0, current = 0.0;
    slopeInner = slopeDrive = 0.0;
    if (share > 0.0) {
        current += share * kdrive * channelCurrent(lower, drive, inner, gate, drain);
        slopeInner += share * kdrive * drain;
        slopeDrive += share * kdrive * gate;
    }
    if (share < 1.0) {
        current += (1.0 - share) * channelCurrent(lowerBare, drive, inner, gate, drain);
        slopeInner += (1.0 - share) * drain;
        slopeDrive += (1.0 - share) * gate;
    }
    return current;
}

double SidePath::current(double vdd, double side, double v1, double& slopeSide, double& slopeNode) const
{
    // In the joining device's frame the lower of its two ends is the source
    double node = mirrored ? vdd - side : side, output = mirrored ? vdd - v1 : v1;
    double source = std::min(node, output);
    double gate = 0.0, drain = 0.0;
    double through = join.current(vdd - (1.0 + body) * source, std::abs(node - output), gate, drain);
    double fromNode = 0.0;
    if (node >= output) {
        fromNode = through;
        slopeSide = drain;
        slopeNode = -(1.0 + body) * gate - drain;
    } else {
        fromNode = -through;
        slopeSide = (1.0 + body) * gate + drain;
        slopeNode = -drain;
    }
    // Mirroring flips both the current and the voltages, so the slopes keep their sign
    return mirrored ? -fromNode : fromNode;
}

double SidePath::leakCurrent(double vdd, double side, double& slopeSide) const
{
    slopeSide = 0.0;
    if (!leak)
        return 0.0;
    double gate = 0.0;
    double current = channelCurrent(*leak, 0.0, mirrored ? vdd - side : side, gate, slopeSide);
    return mirrored ? -current : current;
}

double SidePath::restLevel(double vdd) const
{
    // Mirrored, node 1 starts at the joining device's own rail and the node sits there with it.
    // Otherwise node 1 starts at the far rail, and the node stops short of it where the joining
    // device's leakage meets the off devices'.
    if (mirrored || !leak)
        return vdd;
    return cell::innerLevel(*leak, join, body, vdd, 0.0, vdd);
}

PrechargedPath::Through PrechargedPath::upperCurrent(double drive, double inner, double output, double kdrive,
                                                     double share) const
{
    Through through;
    double gate = 0.0, drain = 0.0;
    double vgs = drive - (1.0 + body) * inner, vds = output - inner;
    if (share > 0.0) {
        double shifted = kdrive * channelCurrent(upper, vgs, vds, gate, drain);
        through.current += share * shifted;
        through.slopeDrive += share * kdrive * gate;
        through.slopeOutput += share * kdrive * drain;
        through.byShare += shifted;
    }
    if (share < 1.0) {
        double bare = channelCurrent(upperBare, vgs, vds, gate, drain);
        through.current += (1.0 - share) * bare;
        through.slopeDrive += (1.0 - share) * gate;
        through.slopeOutput += (1.0 - share) * drain;
        through.byShare -= bare;
    }
    through.slopeInner = -(1.0 + body) * through.slopeDrive - through.slopeOutput;
    return through;
}

double PrechargedPath::lowerCurrent(double vdd, double inner, double& slopeInner) const
{
    double gate = 0.0;
    return channelCurrent(lower, vdd, inner, gate, slopeInner);
}

ChannelLoad StageEquations::channelLoad(double v1, const InnerState& inner) const
{
    ChannelLoad load;
    for (const HeldCharge& device : held) {
        double level[2];
        for (int end = 0; end < 2; ++end) {
            const HeldCharge::End& at = device.ends[end];
            double solver = at.level;
            switch (at.node) {
            case HeldCharge::Node::Output: solver = v1; break;
            case HeldCharge::Node::Opening: solver = at.share * inner.opening; break;
            case HeldCharge::Node::Closing: solver = vdd - at.share * inner.closing; break;
            case HeldCharge::Node::Side: solver = inner.side; break;
            case HeldCharge::Node::Fixed: break;
            }
            level[end] = device.mirrored ? vdd - solver : solver;
        }

        // Meyer's forms in the overdrive, weighted by the softplus slope of the overdrive so that the
        // charge fades out below threshold. The law's Vdsat in place of the overdrive saturates the
        // drain side too early (see "Held channels" in the method).
        int source = level[0] <= level[1] ? 0 : 1;
        double vds = std::abs(level[0] - level[1]);
        double vgs = vdd - (1.0 + device.body) * std::max(level[source], 0.0);
        double overdrive = vgs - device.law.threshold(vds);
        double inversion = 1.0 / (1.0 + std::exp(-overdrive * device.law.inverseWidth));
        double ratio = std::min(vds / std::max(overdrive, kLeastOverdrive), 1.0);
        double sourceSide = (1.0 - ratio) / (2.0 - ratio), drainSide = 1.0 / (2.0 - ratio);
        double scale = 2.0 / 3.0 * device.channel * inversion;
        double toEnd[2];
        toEnd[source] = scale * (1.0 - sourceSide * sourceSide);
        toEnd[1 - source] = scale * (1.0 - drainSide * drainSide);

        for (int end = 0; end < 2; ++end) {
            const HeldCharge::End& at = device.ends[end];
            switch (at.node) {
            case HeldCharge::Node::Output: load.output += toEnd[end]; break;
            case HeldCharge::Node::Opening: load.inner.opening += at.share * toEnd[end]; break;
            case HeldCharge::Node::Closing: load.inner.closing += at.share * toEnd[end]; break;
            case HeldCharge::Node::Side: load.inner.side += toEnd[end]; break;
            case HeldCharge::Node::Fixed: break;
            }
        }
    }
    return load;
}

InnerState StageEquations::innerCapacitance(double v1, const InnerState& inner) const
{
    InnerState capacitance;
    if (openingInner)
        capacitance.opening = openingInner->capacitance;
    if (openingPrecharged)
        capacitance.opening = openingPrecharged->capacitance;
    if (closingInner)
        capacitance.closing = closingInner->capacitance;
    if (closingPrecharged)
        capacitance.closing = closingPrecharged->capacitance;
    if (side)
        capacitance.side = side->capacitance;
    if (!held.empty()) {
        ChannelLoad load = channelLoad(v1, inner);
        capacitance.opening += load.inner.opening;
        capacitance.closing += load.inner.closing;
        capacitance.side += load.inner.side;
    }
    return capacitance;
}

double StageEquations::saturationAt(double vin) const
{
    if (vin != saturationInput_) {
        saturationInput_ = vin;
        saturation_ = opening.saturationVoltage(vin);
    }
    return saturation_;
}

double StageEquations::factorShare(double vin, double v1) const
{
    // Without factors the share only matters to an inner node path's stack scale
    if ((!calibrated && !openingInner && !openingPrecharged) || v1 >= saturationTop_)
        return 1.0;
    double saturation = saturationAt(vin);
    if (!(saturation > 0.0))
        return 1.0;
    double z = std::clamp((v1 / saturation - kFadeEnd) / (1.0 - kFadeEnd), 0.0, 1.0);
    return z * z * (3.0 - 2.0 * z);
}

double StageEquations::factorShare(double vin, double v1, double& slopeInput, double& slopeNode) const
{
    slopeInput = slopeNode = 0.0;
    double share = factorShare(vin, v1);
    if (share == 0.0 || share == 1.0)
        return share;
    double saturation = saturationAt(vin);
    double ratio = v1 / saturation;
    double z = (ratio - kFadeEnd) / (1.0 - kFadeEnd);
    double perRatio = 6.0 * z * (1.0 - z) / (1.0 - kFadeEnd);
    slopeNode = perRatio / saturation;
    // Vdsat's slope by the input, by a difference over a tenth of a millivolt
    constexpr double kStep = 1e-4;
    double perInput = (opening.saturationVoltage(vin + kStep) - saturation) / kStep;
    slopeInput = -perRatio * ratio / saturation * perInput;
    return share;
}

double StageEquations::stackScale(double vin, double v1, double inner, double share) const
{
    if (share >= 1.0 || !(openingInner || openingPrecharged))
        return 1.0;
    if (openingPrecharged) {
        PrechargedPath::Through through = openingPrecharged->upperCurrent(vin, inner, v1, 1.0, 0.0);
        double slope = 0.0;
        double down = openingPrecharged->lowerCurrent(vdd, inner, slope);
        double settled = inner;
        if (through.slopeInner - slope < 0.0)
            settled = std::clamp(inner - (through.current - down) / (through.slopeInner - slope), 0.0,
                                 std::max(v1, 0.0));
        double lower = openingPrecharged->lowerCurrent(vdd, settled, slope);
        double gate = 0.0, drain = 0.0;
        double stack = channelCurrent(openingBare, vin, v1, gate, drain);
        if (!(lower > 0.0) || !(stack > 0.0))
            return 1.0;
        double ratio = std::clamp(stack / lower, kStackScaleLow, kStackScaleHigh);
        return 1.0 + (1.0 - share) * (ratio - 1.0);
    }
    double upperInner = 0.0, upperOutput = 0.0, gate = 0.0, drain = 0.0;
    double through = openingInner->upperCurrent(vdd, inner, v1, upperInner, upperOutput);
    double down = channelCurrent(openingInner->lowerBare, vin, inner, gate, drain);
    double settled = inner;
    if (upperInner - drain < 0.0)
        settled = std::clamp(inner - (through - down) / (upperInner - drain), 0.0, std::max(v1, 0.0));
    double lower = channelCurrent(openingInner->lowerBare, vin, settled, gate, drain);
    double stack = channelCurrent(openingBare, vin, v1, gate, drain);
    if (!(lower > 0.0) || !(stack > 0.0))
        return 1.0;
    // Outside this range the two laws are compared below threshold, where neither was fitted
    double ratio = std::clamp(stack / lower, kStackScaleLow, kStackScaleHigh);
    return 1.0 + (1.0 - share) * (ratio - 1.0);
}

StageEquations::Currents StageEquations::currents(double vin, double v1, const InnerState& inner) const
{
    Currents result;
    double shareInput = 0.0, shareNode = 0.0;
    double share = factorShare(vin, v1, shareInput, shareNode);

    // opening path, out of node 1
    double openingGate = 0.0, openingDrain = 0.0, openingByInner = 0.0;
    if (openingInner) {
        double byOutput = 0.0;
        double through = openingInner->upperCurrent(vdd, inner.opening, v1, openingByInner, byOutput);
        double stack = stackScale(vin, v1, inner.opening, share);
        double scale = (1.0 + share * (kdrive - 1.0)) * stack;
        result.opening = scale * through;
        openingGate = stack * (kdrive - 1.0) * through * shareInput;
        openingDrain = scale * byOutput + stack * (kdrive - 1.0) * through * shareNode;
        openingByInner *= scale;
    } else if (openingPrecharged) {
        double stack = stackScale(vin, v1, inner.opening, share);
        PrechargedPath::Through through = openingPrecharged->upperCurrent(vin, inner.opening, v1, kdrive, share);
        result.opening = stack * through.current;
        openingGate = stack * (through.slopeDrive + through.byShare * shareInput);
        openingDrain = stack * (through.slopeOutput + through.byShare * shareNode);
        openingByInner = stack * through.slopeInner;
    } else {
        double gate = 0.0, drain = 0.0;
        double shifted = share > 0.0 ? kdrive * channelCurrent(opening, vin, v1, gate, drain) : 0.0;
        openingGate = share * kdrive * gate;
        openingDrain = share * kdrive * drain;
        double bare = share < 1.0 ? channelCurrent(openingBare, vin, v1, gate, drain) : 0.0;
        if (share < 1.0) {
            openingGate += (1.0 - share) * gate;
            openingDrain += (1.0 - share) * drain;
        }
        result.opening = share * shifted + (1.0 - share) * bare;
        openingGate += (shifted - bare) * shareInput;
        openingDrain += (shifted - bare) * shareNode;
    }

    // closing path, into node 1
    double closingGate = 0.0, closingDrain = 0.0, closingByInner = 0.0;
    if (closingInner) {
        result.closing = closingInner->upperCurrent(vdd, inner.closing, vdd - v1, closingByInner, closingDrain);
    } else if (closingPrecharged) {
        PrechargedPath::Through through = closingPrecharged->upperCurrent(vdd - vin, inner.closing, vdd - v1, 1.0, 0.0);
        result.closing = through.current;
        closingGate = through.slopeDrive;
        closingDrain = through.slopeOutput;
        closingByInner = through.slopeInner;
    } else {
        result.closing = channelCurrent(closing, vdd - vin, vdd - v1, closingGate, closingDrain);
    }

    if (side) {
        double bySide = 0.0, byNode = 0.0;
        result.side = side->current(vdd, inner.side, v1, bySide, byNode);
        result.sideConductance = -byNode;
        result.sideSlope = bySide;
    }

    result.closingConductance = closingDrain;
    result.conductance = closingDrain + openingDrain + result.sideConductance;
    result.closingInputSlope = -closingGate;
    result.inputSlope = -closingGate - openingGate;
    result.openingInnerSlope = -openingByInner;
    result.closingInnerSlope = closingByInner;
    return result;
}

StageEquations::InnerRates StageEquations::innerRates(double vin, double inputSlope, double v1,
                                                      const InnerState& inner) const
{
    InnerRates rates;
    InnerState capacitances = innerCapacitance(v1, inner);
    double upperInner = 0.0, upperOutput = 0.0, lowerInner = 0.0, lowerDrive = 0.0;
    if (openingInner) {
        double share = factorShare(vin, v1);
        double stack = stackScale(vin, v1, inner.opening, share);
        double scale = (1.0 + share * (kdrive - 1.0)) * stack;
        double through = scale * openingInner->upperCurrent(vdd, inner.opening, v1, upperInner, upperOutput);
        double down = stack * openingInner->lowerCurrent(vin, inner.opening, kdrive, share, lowerInner, lowerDrive);
        double capacitance = capacitances.opening;
        rates.rate.opening = (openingInner->miller * inputSlope + through - down) / capacitance;
        rates.slope.opening = (scale * upperInner - stack * lowerInner) / capacitance;
        rates.byInput.opening = -stack * lowerDrive / capacitance;
        rates.byNode.opening = scale * upperOutput / capacitance;
    }
    if (openingPrecharged) {
        double share = factorShare(vin, v1);
        double stack = stackScale(vin, v1, inner.opening, share);
        PrechargedPath::Through through = openingPrecharged->upperCurrent(vin, inner.opening, v1, kdrive, share);
        double slope = 0.0;
        double down = stack * (1.0 + share * (kdrive - 1.0)) * openingPrecharged->lowerCurrent(vdd, inner.opening, slope);
        slope *= stack * (1.0 + share * (kdrive - 1.0));
        double capacitance = capacitances.opening;
        rates.rate.opening = (openingPrecharged->coupling * inputSlope + stack * through.current - down) / capacitance;
        rates.slope.opening = (stack * through.slopeInner - slope) / capacitance;
        rates.byInput.opening = stack * through.slopeDrive / capacitance;
        rates.byNode.opening = stack * through.slopeOutput / capacitance;
    }
    if (closingPrecharged) {
        PrechargedPath::Through through =
            closingPrecharged->upperCurrent(vdd - vin, inner.closing, vdd - v1, 1.0, 0.0);
        double slope = 0.0;
        double down = closingPrecharged->lowerCurrent(vdd, inner.closing, slope);
        double capacitance = capacitances.closing;
        rates.rate.closing = (-closingPrecharged->coupling * inputSlope + through.current - down) / capacitance;
        rates.slope.closing = (through.slopeInner - slope) / capacitance;
        rates.byInput.closing = -through.slopeDrive / capacitance;
        rates.byNode.closing = -through.slopeOutput / capacitance;
    }
    if (closingInner) {
        double through = closingInner->upperCurrent(vdd, inner.closing, vdd - v1, upperInner, upperOutput);
        double down = closingInner->lowerCurrent(vdd - vin, inner.closing, 1.0, 0.0, lowerInner, lowerDrive);
        double capacitance = capacitances.closing;
        rates.rate.closing = (-closingInner->miller * inputSlope + through - down) / capacitance;
        rates.slope.closing = (upperInner - lowerInner) / capacitance;
        rates.byInput.closing = lowerDrive / capacitance;
        rates.byNode.closing = -upperOutput / capacitance;
    }
    if (side) {
        double bySide = 0.0, byNode = 0.0, leakBySide = 0.0;
        double out = side->current(vdd, inner.side, v1, bySide, byNode) + side->leakCurrent(vdd, inner.side, leakBySide);
        rates.rate.side = -out / capacitances.side;
        rates.slope.side = -(bySide + leakBySide) / capacitances.side;
        rates.byNode.side = -byNode / capacitances.side;
    }
    return rates;
}

InnerState StageEquations::initialInner() const
{
    // Levels at rest: ngspice's where measured, else where the parts' leakage meets
    InnerState inner;
    if (openingInner)
        inner.opening = openingRest ? *openingRest
                                    : cell::innerLevel(openingInner->lower, openingInner->upper, openingInner->body,
                                                       vdd, 0.0, vdd);
    if (side)
        inner.side = sideRest ? *sideRest : side->restLevel(vdd);
    if (openingPrecharged) {
        const PrechargedPath& node = *openingPrecharged;
        inner.opening = openingRest ? *openingRest : cell::prechargedLevel(node.lower, node.upper, node.body, vdd, 0.0, vdd);
    }

    // The step's charge over each node's capacitance at rest with its held channels, as the
    // solver takes a jump of the input slope later in the edge
    double step = input.v.front();
    if (step == 0.0)
        return inner;
    InnerState capacitance = innerCapacitance(vdd, inner);
    if (openingInner)
        inner.opening += openingInner->miller * step / capacitance.opening;
    if (closingInner)
        inner.closing = -closingInner->miller * step / capacitance.closing;
    if (openingPrecharged)
        inner.opening += openingPrecharged->coupling * step / capacitance.opening;
    if (closingPrecharged)
        inner.closing = -closingPrecharged->coupling * step / capacitance.closing;
    return inner;
}

double StageEquations::initialJump() const
{
    return miller * input.v.front() / lumpedCapacitance(vdd, initialInner());
}

bool capacitanceMovesTooFar(double start, double end)
{
    if (!(start > 0.0) || !(end > 0.0) || !std::isfinite(start) || !std::isfinite(end))
        throw Error("stage: node 1's capacitance must be positive and finite, not " + formatNumber(start) + " and " +
                    formatNumber(end) + " F");
    return std::abs(end - start) > kCapacitanceStep * start;
}

double slopeAfter(const Pwl& waveform, double time)
{
    auto upper = std::upper_bound(waveform.t.begin(), waveform.t.end(), time);
    if (upper == waveform.t.begin() || upper == waveform.t.end())
        return 0.0;
    size_t i = static_cast<size_t>(upper - waveform.t.begin());
    return (waveform.v[i] - waveform.v[i - 1]) / (waveform.t[i] - waveform.t[i - 1]);
}

void checkWaveform(const Pwl& waveform, const std::string& what)
{
    if (waveform.t.empty() || waveform.t.size() != waveform.v.size())
        throw Error(what + ": waveform is empty or its times and values differ in count");
    for (size_t i = 0; i < waveform.t.size(); ++i) {
        if (!std::isfinite(waveform.t[i]) || !std::isfinite(waveform.v[i]))
            throw Error(what + ": waveform holds a value that is not finite");
        if (i > 0 && !(waveform.t[i] > waveform.t[i - 1]))
            throw Error(what + ": waveform times must increase strictly");
    }
}

StageEquations makeEquations(const cell::SwitchingPair& pair, Edge outputEdge, const Pwl& input,
                             const PiLoad& load, const Factors& factors)
{
    checkWaveform(input, "stage input");
    checkFinite(pair.vdd, "vdd", true);
    checkFinite(pair.outputCapacitance, "output capacitance", false);
    checkFinite(pair.millerCapacitance, "Miller capacitance", false);
    checkFinite(load.c1, "C1", false);
    checkFinite(load.r, "R", false);
    checkFinite(load.c2, "C2", false);
    checkFinite(factors.kdrive, "kdrive", true);
    checkFinite(factors.km, "km", false);
    checkFinite(factors.kout, "kout", false);
    if (!std::isfinite(factors.dvth))
        throw Error("stage: dvth must be finite");

    StageEquations equations;
    equations.mirrored = outputEdge == Edge::Rise;
    const auto& openingKind = equations.mirrored ? pair.pullUpKind : pair.pullDownKind;
    const auto& closingKind = equations.mirrored ? pair.pullDownKind : pair.pullUpKind;
    device::CurrentLaw openingLaw = openingKind.law;
    equations.openingBare = openingLaw.at(equations.mirrored ? pair.pullUp : pair.pullDown);
    openingLaw.vth += factors.dvth;
    equations.opening = openingLaw.at(equations.mirrored ? pair.pullUp : pair.pullDown);
    equations.kdrive = factors.kdrive;
    equations.calibrated = factors.kdrive != 1.0 || factors.dvth != 0.0;
    equations.closing = closingKind.law.at(equations.mirrored ? pair.pullDown : pair.pullUp);
    equations.vdd = pair.vdd;
    equations.miller = factors.km * pair.millerCapacitance;
    // The coupling Cm is the drain charge's transcapacitance to the gate, which carries the
    // channel share in saturation. The node's own overlap capacitance is part of Cout.
    equations.capacitance = load.c1 + factors.kout * pair.outputCapacitance;
    // A path with an inner node: kdrive scales both of its parts and dvth shifts the lower one
    auto innerPath = [&](const std::optional<cell::InnerNode>& node, bool opening) -> std::optional<InnerPath> {
        if (!node)
            return std::nullopt;
        InnerPath path;
        device::CurrentLaw law = node->lowerKind.law;
        path.lowerBare = law.at(node->geometry);
        path.upper = node->upperKind.law.at(node->geometry);
        if (opening)
            law.vth += factors.dvth;
        path.lower = law.at(node->geometry);
        path.body = node->body;
        path.capacitance = factors.kout * node->capacitance;
        path.miller = factors.km * node->millerCapacitance;
        checkFinite(node->millerCapacitance, "inner Miller capacitance", false);
        checkFinite(path.capacitance, "inner node capacitance", true);
        if (!std::isfinite(path.body))
            throw Error("stage: the body coefficient must be finite");
        return path;
    };
    equations.openingInner = innerPath(equations.mirrored ? pair.pullUpInner : pair.pullDownInner, true);
    equations.closingInner = innerPath(equations.mirrored ? pair.pullDownInner : pair.pullUpInner, false);
    if (pair.side) {
        SidePath side;
        side.join = pair.side->joinKind.law.at(pair.side->join);
        if (pair.side->leak)
            side.leak = pair.side->leakKind.law.at(*pair.side->leak);
        side.body = pair.side->body;
        side.capacitance = factors.kout * pair.side->capacitance;
        side.mirrored = (pair.side->joinKind.type == device::Type::Pmos) != equations.mirrored;
        checkFinite(side.capacitance, "side node capacitance", true);
        if (!std::isfinite(side.body))
            throw Error("stage: the side node's body coefficient must be finite");
        equations.side = side;
    }
    // A precharged node's path: kdrive scales both parts and dvth shifts the switching device
    auto prechargedPath = [&](const std::optional<cell::PrechargedNode>& node,
                              bool opening) -> std::optional<PrechargedPath> {
        if (!node)
            return std::nullopt;
        PrechargedPath path;
        device::CurrentLaw law = node->upperKind.law;
        path.upperBare = law.at(node->geometry);
        if (opening)
            law.vth += factors.dvth;
        path.upper = law.at(node->geometry);
        path.lower = node->lowerKind.law.at(node->geometry);
        path.body = node->body;
        path.capacitance = factors.kout * node->capacitance;
        path.coupling = factors.km * node->couplingCapacitance;
        checkFinite(node->couplingCapacitance, "precharged node coupling", false);
        checkFinite(path.capacitance, "precharged node capacitance", true);
        if (!std::isfinite(path.body))
            throw Error("stage: the body coefficient must be finite");
        return path;
    };
    equations.openingPrecharged =
        prechargedPath(equations.mirrored ? pair.pullUpPrecharged : pair.pullDownPrecharged, true);
    equations.closingPrecharged =
        prechargedPath(equations.mirrored ? pair.pullDownPrecharged : pair.pullUpPrecharged, false);
    if ((equations.openingInner && equations.openingPrecharged) || (equations.closingInner && equations.closingPrecharged))
        throw Error("stage: a path keeps an inner node and a precharged node");
    auto rest = [&](const std::optional<double>& level, const std::string& what) -> std::optional<double> {
        if (!level)
            return std::nullopt;
        // ngspice's operating point can leave a net at a rail a hair beyond it
        constexpr double kBeyondRail = 1e-3;
        if (!(*level >= -kBeyondRail && *level <= pair.vdd + kBeyondRail))
            throw Error("stage: the measured rest level of " + what + " lies outside the rails: " + formatNumber(*level));
        return equations.frame(std::clamp(*level, 0.0, pair.vdd));
    };
    const auto& openingInnerNode = equations.mirrored ? pair.pullUpInner : pair.pullDownInner;
    const auto& openingPrechargedNode = equations.mirrored ? pair.pullUpPrecharged : pair.pullDownPrecharged;
    if (openingInnerNode)
        equations.openingRest = rest(openingInnerNode->rest, openingInnerNode->net);
    if (openingPrechargedNode)
        equations.openingRest = rest(openingPrechargedNode->rest, openingPrechargedNode->net);
    if (pair.side)
        equations.sideRest = rest(pair.side->rest, pair.side->net);
    for (const cell::HeldChannel& device : pair.held) {
        const std::string what = "held device " + device.name;
        checkFinite(device.geometry.width, what + "'s width", true);
        checkFinite(device.geometry.length, what + "'s length", true);
        HeldCharge charge;
        charge.law = device.kind.law.at(device.geometry);
        charge.channel = factors.kout * device.kind.capacitance.gatePerArea * device.geometry.width *
                         device.geometry.length;
        charge.body = device.body;
        bool pmos = device.kind.type == device::Type::Pmos;
        charge.mirrored = pmos != equations.mirrored;
        checkFinite(charge.channel, what + "'s channel capacitance", false);
        if (!std::isfinite(charge.body))
            throw Error("stage: " + what + "'s body coefficient must be finite");
        for (int end = 0; end < 2; ++end) {
            using Node = cell::HeldChannel::Node;
            const cell::HeldChannel::End& from = device.ends[end];
            HeldCharge::End& to = charge.ends[end];
            if (!(from.share > 0.0 && from.share <= 1.0))
                throw Error("stage: " + what + " takes a share of its node's level outside (0, 1]");
            // The channel's charge is taken with the gate at the rail that turns the device on and
            // the source end at the other, so a rail end on the wrong one has no model here
            if ((from.node == Node::Supply && !pmos) || (from.node == Node::Ground && pmos))
                throw Error("stage: " + what + " is " + (pmos ? "a PMOS" : "an NMOS") + " held on with an end on " +
                            (pmos ? "ground" : "the supply"));
            to.share = from.share;
            switch (from.node) {
            case Node::Output: to.node = HeldCharge::Node::Output; break;
            case Node::PullDown:
                to.node = equations.mirrored ? HeldCharge::Node::Closing : HeldCharge::Node::Opening;
                break;
            case Node::PullUp:
                to.node = equations.mirrored ? HeldCharge::Node::Opening : HeldCharge::Node::Closing;
                break;
            case Node::Side: to.node = HeldCharge::Node::Side; break;
            case Node::Supply:
            case Node::Ground:
                to.node = HeldCharge::Node::Fixed;
                to.level = equations.frame(from.node == Node::Supply ? pair.vdd : 0.0);
                break;
            }
            bool kept = (to.node == HeldCharge::Node::Opening && (equations.openingInner || equations.openingPrecharged)) ||
                        (to.node == HeldCharge::Node::Closing && (equations.closingInner || equations.closingPrecharged)) ||
                        (to.node == HeldCharge::Node::Side && equations.side) ||
                        to.node == HeldCharge::Node::Output || to.node == HeldCharge::Node::Fixed;
            if (!kept)
                throw Error("stage: " + what + " ends on a node that the stage does not keep");
        }
        equations.held.push_back(charge);
    }
    equations.r = load.r;
    equations.c2 = load.c2;
    if (!(equations.capacitance + (equations.r <= 0.0 ? equations.c2 : 0.0) > 0.0))
        throw Error("stage: the driving point carries no capacitance");

    equations.input = input;
    for (double& value : equations.input.v)
        value = equations.frame(value);
    // Vdsat grows with the gate drive, so above its value at the input's highest point the share is 1
    double highest = *std::max_element(equations.input.v.begin(), equations.input.v.end());
    equations.saturationTop_ = equations.opening.saturationVoltage(std::max(highest, equations.vdd));
    if (!(equations.input.v.back() > 0.5 * equations.vdd))
        throw Error("stage: the input does not end at the level that switches the output this way");
    return equations;
}

}  // namespace ec::timing::detail
