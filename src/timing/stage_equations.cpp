#include "timing/stage_equations.h"

#include "core/error.h"

#include <algorithm>
#include <cmath>

namespace ec::timing::detail {

namespace {

// A negative drain voltage swaps source and drain, so the current reverses with the gate taken
// from the other terminal.
double channelCurrent(const device::SizedLaw& law, double vgs, double vds)
{
    if (vds >= 0.0)
        return law.current(vgs, vds);
    return -law.current(vgs - vds, -vds);
}

// The same with the derivatives by the gate and the drain voltage. A reversed channel takes its
// gate drive from the other terminal, so the drain voltage moves both of its arguments.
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

double StageEquations::openingCurrent(double vin, double v1) const
{
    return kdrive * channelCurrent(opening, vin, v1);
}

double StageEquations::closingCurrent(double vin, double v1) const
{
    return channelCurrent(closing, vdd - vin, vdd - v1);
}

StageEquations::Currents StageEquations::currents(double vin, double v1) const
{
    Currents result;
    double openingGate = 0.0, openingDrain = 0.0, closingGate = 0.0, closingDrain = 0.0;
    result.opening = kdrive * channelCurrent(opening, vin, v1, openingGate, openingDrain);
    result.closing = channelCurrent(closing, vdd - vin, vdd - v1, closingGate, closingDrain);
    result.closingConductance = closingDrain;
    result.conductance = closingDrain + kdrive * openingDrain;
    result.closingInputSlope = -closingGate;
    result.inputSlope = -closingGate - kdrive * openingGate;
    return result;
}

double StageEquations::initialJump() const
{
    return miller * input.v.front() / lumpedCapacitance();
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
    openingLaw.vth += factors.dvth;
    equations.opening = openingLaw.at(equations.mirrored ? pair.pullUp : pair.pullDown);
    equations.kdrive = factors.kdrive;
    equations.closing = closingKind.law.at(equations.mirrored ? pair.pullDown : pair.pullUp);
    equations.vdd = pair.vdd;
    equations.miller = factors.km * pair.millerCapacitance;
    // The coupling Cm is the drain charge's transcapacitance to the gate, which carries the
    // channel share in saturation. The node's own overlap capacitance is part of Cout.
    equations.capacitance = load.c1 + factors.kout * pair.outputCapacitance;
    equations.r = load.r;
    equations.c2 = load.c2;
    if (!(equations.lumpedCapacitance() > 0.0))
        throw Error("stage: the driving point carries no capacitance");

    equations.input = input;
    for (double& value : equations.input.v)
        value = equations.frame(value);
    if (!(equations.input.v.back() > 0.5 * equations.vdd))
        throw Error("stage: the input does not end at the level that switches the output this way");
    return equations;
}

}  // namespace ec::timing::detail
