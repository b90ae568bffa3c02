#pragma once

#include "device/law.h"

#include <optional>
#include <string>
#include <vector>

namespace ec::cell {

// An inner node of a path, kept as a node of its own. Voltages on it are taken from the path's
// rail. The lower part runs from the rail to the node and holds the switching device, and the
// upper part runs on to the output with its gate at the full supply and its source on the node.
struct InnerNode {
    device::DeviceKind lowerKind;     // single device or stack kind
    device::DeviceKind upperKind;
    device::Geometry geometry;        // one level's
    double capacitance = 0.0;         // F, junctions and overlaps on the node
    double millerCapacitance = 0.0;   // F, drain-to-gate transcapacitance of the switching device into it
    double body = 0.0;                // V/V, rise of the upper part's threshold per volt on the node
    std::string net;                  // the kept net
    std::optional<double> rest;       // V, the net's level before the edge, where measured
};

// A net that hangs on the output through fully-on devices while its other way to a rail is off, so
// it lies on neither path and trades charge with the output through the devices that join them.
// Voltages on it are taken from the joining devices' own rail, and their gate sits at the far one.
struct SideNode {
    device::DeviceKind joinKind;      // single device
    device::Geometry join;            // the devices between the node and the output, together
    device::DeviceKind leakKind;      // single device of the same type
    std::optional<device::Geometry> leak;  // the off devices from the node's nets to that rail
    double capacitance = 0.0;         // F, junctions and overlaps on the node and the nets behind it
    double body = 0.0;                // V/V, as in InnerNode, on whichever end is the source
    std::vector<std::string> nets;    // the node and the nets behind it
    std::string net;                  // the node itself, which the joining devices reach
    std::optional<double> rest;       // V, its level before the edge, where measured
};

// A device whose gate sits at its conducting rail for the whole edge. Its channel charge follows its
// drain and source voltages, so it loads the nodes at its two ends with a capacitance to the gate
// that depends on its bias (see "Held channels" in the method).
struct HeldChannel {
    enum class Node { Output, PullDown, PullUp, Side, Supply, Ground };
    struct End {
        Node node = Node::Ground;
        double share = 1.0;  // the end's level over its node's, for nets counted on a node by share
    };
    std::string name;                 // the device's own, for messages
    device::DeviceKind kind;          // single device
    device::Geometry geometry;
    End ends[2];
    double body = 0.0;                // V/V, rise of its threshold per volt on its source
};

// The net under a switching device that sits at the top of its path. Before the device opens, the
// fully-on devices below hold the net at the path's rail, and it gives up that charge into the
// output early in the edge. Voltages on it are taken from the path's rail. The lower part runs from
// the rail to the node with every gate at the full supply, and the upper part is the switching
// device with its source on the node.
struct PrechargedNode {
    device::DeviceKind lowerKind;      // single device or stack kind, at full gate drive
    device::DeviceKind upperKind;      // single device
    device::Geometry geometry;         // one level's
    double capacitance = 0.0;          // F, junctions and overlaps on the node and the nets below it
    double couplingCapacitance = 0.0;  // F, gate to source of the switching device
    double body = 0.0;                 // V/V, rise of the upper part's threshold per volt on the node
    std::string net;                   // the kept net
    std::optional<double> rest;        // V, the net's level before the edge, where measured
};

// The pair of equivalent devices that one arc switches, with the capacitances of its output node.
struct SwitchingPair {
    device::DeviceKind pullDownKind;
    device::Geometry pullDown;
    device::DeviceKind pullUpKind;
    device::Geometry pullUp;
    double outputCapacitance = 0.0;  // F, junctions, overlaps and driven gates on the output node
    double millerCapacitance = 0.0;  // F, drain-to-gate transcapacitance of the switching input's devices
    double vdd = 0.0;
    // Set where the path is solved through its inner node. Its stack kind's law then places the
    // regions and gives the current deep in the linear region.
    std::optional<InnerNode> pullDownInner, pullUpInner;
    std::optional<SideNode> side;
    // Set where the path switches at its top device above other levels, with the same use of its
    // stack kind's law.
    std::optional<PrechargedNode> pullDownPrecharged, pullUpPrecharged;
    // The unequal law of a path that is not a kind of its own (sg13g2_a21oi_1:pmos2_2:unequal), the
    // kinds that a side node takes its law and body coefficient from, and those of a precharged
    // node's parts
    std::vector<std::string> derivedFrom;
    // Devices held on through the edge whose two ends are both kept nodes or rails
    std::vector<HeldChannel> held;
};

// Gate drive of the upper device with its source at `inner`.
inline double upperDrive(double vdd, double inner, double body)
{
    return vdd - (1.0 + body) * inner;
}

// Level of the node between two parts in series where both carry the same current, found by
// bisection to within `tolerance`: the lower part's gate at `lowerDrive` from the rail, the upper
// part's at `upperDrive` with its threshold raised by `body` per volt on the node, and `across`
// between the output and the rail. 0 when `across` is not positive.
double seriesLevel(const device::SizedLaw& lower, const device::SizedLaw& upper, double body, double lowerDrive,
                   double upperDrive, double across, double tolerance = 1e-9);

// The inner node's level where both devices carry the same current, with the lower gate at
// `lowerDrive` and `across` between the output and the rail; 0 when `across` is not positive.
double innerLevel(const device::SizedLaw& lower, const device::SizedLaw& upper, double body, double vdd,
                  double lowerDrive, double across);

// Body coefficient that makes the lower and upper parts in series carry the whole path's current
// over a grid of gate drives from half the supply up and drain voltages from a tenth of it, found
// by a golden-section search in [0, 1].
double bodyCoefficient(const device::SizedLaw& lower, const device::SizedLaw& upper, const device::SizedLaw& path,
                       double vdd);

// The precharged node's level where both parts carry the same current, with the switching device's
// gate at `drive` and `across` between the output and the rail; 0 when `across` is not positive.
double prechargedLevel(const device::SizedLaw& lower, const device::SizedLaw& upper, double body, double vdd,
                       double drive, double across);

// The same search as bodyCoefficient for the parts of a precharged node.
double prechargedBody(const device::SizedLaw& lower, const device::SizedLaw& upper, const device::SizedLaw& path,
                      double vdd);

}  // namespace ec::cell
