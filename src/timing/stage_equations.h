#pragma once

#include "timing/waveform.h"

#include <optional>

namespace ec::timing::detail {

// A path solved through its inner node, as in cell::InnerNode. Voltages are taken from the path's
// rail: its drive is the switching device's gate drive and its output the output node's distance
// from the rail.
struct InnerPath {
    device::SizedLaw lower;      // threshold shifted by dvth on the opening path
    device::SizedLaw lowerBare;  // without the shift
    device::SizedLaw upper;
    double body = 0.0;
    double capacitance = 0.0;    // kout C
    double miller = 0.0;         // km Cm of the switching device into the node

    // Current of the upper device out of the output, with its slopes by the node and the output.
    double upperCurrent(double vdd, double inner, double output, double& slopeInner, double& slopeOutput) const;
    // Current of the lower part out of the node: the shifted law times `kdrive` by `share`,
    // and the bare law by the rest, with the slope by the node.
    double lowerCurrent(double drive, double inner, double kdrive, double share, double& slopeInner,
                        double& slopeDrive) const;
};

// A side node as in cell::SideNode, in the solver's frame. Its joining device's own frame is the
// solver's when that device has the opening path's type, and the mirror of it otherwise.
struct SidePath {
    device::SizedLaw join;
    std::optional<device::SizedLaw> leak;
    double body = 0.0;
    double capacitance = 0.0;  // kout C
    bool mirrored = false;     // the joining device's frame is the mirror of the solver's

    // Current from the node into node 1, with its slopes by the node and by node 1.
    double current(double vdd, double side, double v1, double& slopeSide, double& slopeNode) const;
    // Current from the node into its rail through the off devices, with its slope by the node.
    double leakCurrent(double vdd, double side, double& slopeSide) const;
    // Level at rest before the edge, with node 1 at VDD.
    double restLevel(double vdd) const;
};

// A path solved through its precharged node, as in cell::PrechargedNode, with voltages from the
// path's rail.
struct PrechargedPath {
    device::SizedLaw lower;      // every gate at the full supply
    device::SizedLaw upper;      // the switching device, threshold shifted by dvth on the opening path
    device::SizedLaw upperBare;  // without the shift
    double body = 0.0;
    double capacitance = 0.0;    // kout C
    double coupling = 0.0;       // km C of the switching device's gate into the node

    // Current of the switching device out of the output: the shifted law times `kdrive` by `share`,
    // and the bare law by the rest. Its slopes are by the drive, the output and the node, and
    // `byShare` is the shifted current times kdrive less the bare one where `share` lies between
    // 0 and 1 (elsewhere the share has no slope).
    struct Through {
        double current = 0.0, slopeDrive = 0.0, slopeOutput = 0.0, slopeInner = 0.0, byShare = 0.0;
    };
    Through upperCurrent(double drive, double inner, double output, double kdrive, double share) const;
    // Current of the lower part into the node, with its slope by the node.
    double lowerCurrent(double vdd, double inner, double& slopeInner) const;
};

// Inner node levels, from each path's rail, and the side node's level in the solver's frame. A path
// keeps either an inner node or a precharged one, never both, and its level takes the same place.
struct InnerState {
    double opening = 0.0;
    double closing = 0.0;
    double side = 0.0;
};

// A device held on through the edge, as in cell::HeldChannel, with its ends in the solver's frame.
// Its channel charge loads each end with Meyer's capacitance to the gate, which sits at an AC ground.
struct HeldCharge {
    enum class Node { Output, Opening, Closing, Side, Fixed };
    struct End {
        Node node = Node::Fixed;
        double share = 1.0;
        double level = 0.0;  // V in the solver's frame, for a rail
    };
    device::SizedLaw law;
    double channel = 0.0;   // kout times the gate capacitance per area times W L
    double body = 0.0;
    bool mirrored = false;  // the device's own frame is the mirror of the solver's
    End ends[2];
};

// Channel capacitance of the held devices on node 1 and on each kept node, in F.
struct ChannelLoad {
    double output = 0.0;
    InnerState inner;
};

// One stage written for a falling output. A rising output is mirrored (every voltage taken from VDD),
// so the opening device always pulls node 1 from VDD toward 0 while the input rises from 0.
struct StageEquations {
    device::SizedLaw opening;      // threshold already shifted by dvth
    device::SizedLaw openingBare;  // without dvth
    double kdrive = 1.0;
    bool calibrated = false;       // kdrive or dvth away from 1 and 0
    device::SizedLaw closing;
    std::optional<InnerPath> openingInner, closingInner;
    std::optional<SidePath> side;
    std::optional<PrechargedPath> openingPrecharged, closingPrecharged;
    // Measured levels before the edge, in the solver's frame, of the opening path's kept node and
    // of the side node
    std::optional<double> openingRest, sideRest;
    double vdd = 0.0;
    double capacitance = 0.0;  // C1 + kout Cout + km Cm
    double miller = 0.0;       // km Cm
    double r = 0.0;
    double c2 = 0.0;
    bool mirrored = false;
    Pwl input;  // in the mirrored frame

    std::vector<HeldCharge> held;

    bool lumped() const { return r <= 0.0 || c2 <= 0.0; }
    // Node 1's capacitance with the held channels at the given levels, and with C2 when R is 0
    ChannelLoad channelLoad(double v1, const InnerState& inner) const;
    double nodeCapacitance(double v1, const InnerState& inner) const
    {
        return capacitance + (held.empty() ? 0.0 : channelLoad(v1, inner).output);
    }
    double lumpedCapacitance(double v1, const InnerState& inner) const
    {
        return nodeCapacitance(v1, inner) + (r <= 0.0 ? c2 : 0.0);
    }
    // Capacitance of each kept node with its share of the held channels
    InnerState innerCapacitance(double v1, const InnerState& inner) const;

    // Share of kdrive and dvth in the opening device: 1 while v1 is at or above Vdsat(vin) on the
    // opening law, falling smoothly to 0 at half of it, with its slopes by the input and by v1.
    double factorShare(double vin, double v1, double& slopeInput, double& slopeNode) const;
    double factorShare(double vin, double v1) const;
    // Scale of an opening path with an inner or precharged node where the factors fade out: by the
    // rest of `share`, the stack kind's current over the lower part's at the node's quasi-static
    // level, one Newton step from `inner`.
    double stackScale(double vin, double v1, double inner, double share) const;

    // Both currents with the derivatives that the solver's pieces need.
    struct Currents {
        double closing = 0.0;             // into node 1
        double opening = 0.0;             // out of node 1
        double conductance = 0.0;         // -d(closing - opening)/dv1
        double closingConductance = 0.0;  // -d(closing)/dv1
        double inputSlope = 0.0;          // d(closing - opening)/dvin
        double closingInputSlope = 0.0;   // d(closing)/dvin
        double openingInnerSlope = 0.0;   // d(closing - opening)/d(opening inner node)
        double closingInnerSlope = 0.0;   // d(closing)/d(closing inner node)
        double side = 0.0;                // from the side node into node 1
        double sideConductance = 0.0;     // -d(side)/dv1
        double sideSlope = 0.0;           // d(side)/d(side node)
        double net() const { return closing - opening + side; }
    };
    Currents currents(double vin, double v1, const InnerState& inner) const;
    double netCurrent(double vin, double v1, const InnerState& inner) const { return currents(vin, v1, inner).net(); }

    // Rates of the inner nodes and the side node for an input slope, with each one's slopes by its
    // own level, by the input and by v1.
    struct InnerRates {
        InnerState rate;
        InnerState slope;
        InnerState byInput;
        InnerState byNode;
    };
    InnerRates innerRates(double vin, double inputSlope, double v1, const InnerState& inner) const;

    // Inner and side levels at rest with the input at 0 and node 1 at VDD, after the Miller charge
    // of an input that starts with a step.
    InnerState initialInner() const;

    double frame(double v) const { return mirrored ? vdd - v : v; }

    // Charge of an input step at the first point, shared by node 1 (and C2 when R is 0).
    double initialJump() const;

private:
    double saturationAt(double vin) const;
    mutable double saturationInput_ = -1.0;
    mutable double saturation_ = 0.0;
    double saturationTop_ = 0.0;  // Vdsat at the full input, above which the share is 1
    friend StageEquations makeEquations(const cell::SwitchingPair&, Edge, const Pwl&, const PiLoad&, const Factors&);
};

StageEquations makeEquations(const cell::SwitchingPair& pair, Edge outputEdge, const Pwl& input,
                             const PiLoad& load, const Factors& factors);

// Whether node 1's capacitance moves across a piece by more than the trapezoidal mean may take
// (5% of its start value). A value that is not positive and finite is an error.
bool capacitanceMovesTooFar(double start, double end);

// Input slope of the segment that holds [time, time + tiny]; 0 outside the waveform.
double slopeAfter(const Pwl& waveform, double time);

void checkWaveform(const Pwl& waveform, const std::string& what);

}  // namespace ec::timing::detail
