#pragma once

#include "cell/stage.h"
#include "timing/waveform.h"

namespace ec::test {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double vdd = 1.2;

inline timing::Edge inputEdgeFor(timing::Edge output)
{
    return output == timing::Edge::Fall ? timing::Edge::Rise : timing::Edge::Fall;
}

// inv_1-like pair with made-up law numbers (Ion of the 0.74 um NMOS near 350 uA at 1.2 V).
inline cell::SwitchingPair inverterPair()
{
    cell::SwitchingPair pair;
    pair.pullDownKind.name = "nmos";
    pair.pullDownKind.type = device::Type::Nmos;
    pair.pullDownKind.law.vth = 0.40;
    pair.pullDownKind.law.b = 8.2e-5;
    pair.pullDownKind.law.n = 1.3;
    pair.pullDownKind.law.k = 0.5;
    pair.pullDownKind.law.m = 0.6;
    pair.pullDownKind.law.lambda = 0.08;
    pair.pullDownKind.law.sigma = 0.03;
    pair.pullDown = {0.74e-6, 0.13e-6, 1};

    pair.pullUpKind.name = "pmos";
    pair.pullUpKind.type = device::Type::Pmos;
    pair.pullUpKind.law.vth = 0.42;
    pair.pullUpKind.law.b = 3.6e-5;
    pair.pullUpKind.law.n = 1.4;
    pair.pullUpKind.law.k = 0.6;
    pair.pullUpKind.law.m = 0.55;
    pair.pullUpKind.law.lambda = 0.1;
    pair.pullUpKind.law.sigma = 0.02;
    pair.pullUp = {1.12e-6, 0.13e-6, 1};

    pair.outputCapacitance = 1.0e-15;
    pair.millerCapacitance = 0.3e-15;
    pair.vdd = 1.2;
    return pair;
}

// nand2-like pair whose pull-down is two devices in series switching at the rail, kept with its
// inner node. The stack kind's law is the single one at 0.55 of its drive, near what two of them
// carry in series deep in their linear region.
inline cell::SwitchingPair stackPair()
{
    cell::SwitchingPair pair = inverterPair();
    cell::InnerNode inner;
    inner.lowerKind = inner.upperKind = pair.pullDownKind;
    inner.geometry = {1.44e-6, 0.13e-6, 2};
    inner.capacitance = 1.5e-15;
    inner.millerCapacitance = 0.4e-15;
    inner.body = 0.1;
    pair.pullDownInner = inner;
    pair.pullDownKind.name = "nmos2_1";
    pair.pullDownKind.law.b *= 0.55;
    pair.pullDown = inner.geometry;
    pair.outputCapacitance = 2.0e-15;
    pair.millerCapacitance = 0.6e-15;
    return pair;
}

// nor3-like pair whose pull-up is three devices in series switching at the rail. Its inner node
// joins the two lower devices, as the single law with 0.6 of its current, to the top one. The
// whole stack's law is the single one with 0.4 of its current.
inline cell::SwitchingPair threeHighPair()
{
    cell::SwitchingPair pair = inverterPair();
    cell::InnerNode inner;
    inner.lowerKind = inner.upperKind = pair.pullUpKind;
    inner.lowerKind.name = "pmos2_1";
    inner.lowerKind.law.b *= 0.6;
    inner.geometry = pair.pullUp;
    inner.capacitance = 3.5e-15;
    inner.millerCapacitance = 0.75e-15;
    inner.body = 0.13;
    pair.pullUpInner = inner;
    pair.pullUpKind.name = "pmos3_1";
    pair.pullUpKind.law.b *= 0.4;
    pair.outputCapacitance = 3.0e-15;
    pair.millerCapacitance = 0.55e-15;
    return pair;
}

// a21oi-like pair whose output holds a side net through a fully-on NMOS, with an off NMOS from the
// net to ground. Before a fall the net sits about a threshold below the supply, before a rise at
// ground.
inline cell::SwitchingPair sidePair()
{
    cell::SwitchingPair pair = inverterPair();
    cell::SideNode side;
    side.joinKind = side.leakKind = pair.pullDownKind;
    side.join = pair.pullDown;
    side.leak = pair.pullDown;
    side.capacitance = 1.2e-15;
    side.body = 0.12;
    pair.side = side;
    pair.outputCapacitance = 1.8e-15;
    return pair;
}

// nand2-like pair whose pull-down switches at its top device, with the net under it kept as a
// precharged node over the fully-on lower device. The stack kind is the single law at 0.55 of its
// drive.
inline cell::SwitchingPair prechargedPair()
{
    cell::SwitchingPair pair = inverterPair();
    cell::PrechargedNode node;
    node.lowerKind = node.upperKind = pair.pullDownKind;
    node.geometry = {1.44e-6, 0.13e-6, 2};
    node.capacitance = 2.1e-15;
    node.couplingCapacitance = 1.0e-15;
    node.body = 0.14;
    pair.pullDownPrecharged = node;
    pair.pullDownKind.name = "nmos2_2";
    pair.pullDownKind.law.b *= 0.55;
    pair.pullDown = node.geometry;
    pair.outputCapacitance = 2.0e-15;
    pair.millerCapacitance = 0.6e-15;
    return pair;
}

// nor3-like pair whose pull-up switches at the output end of three devices. Its precharged node
// sits over the two lower devices, as the single law with 0.6 of its current, and the whole stack's
// law is the single one with 0.4 of its current.
inline cell::SwitchingPair threeHighTopPair()
{
    cell::SwitchingPair pair = inverterPair();
    cell::PrechargedNode node;
    node.lowerKind = node.upperKind = pair.pullUpKind;
    node.lowerKind.name = "pmos2_1";
    node.lowerKind.law.b *= 0.6;
    node.geometry = pair.pullUp;
    node.capacitance = 2.7e-15;
    node.couplingCapacitance = 0.55e-15;
    node.body = 0.14;
    pair.pullUpPrecharged = node;
    pair.pullUpKind.name = "pmos3_3";
    pair.pullUpKind.law.b *= 0.4;
    pair.outputCapacitance = 3.0e-15;
    pair.millerCapacitance = 0.55e-15;
    return pair;
}

// The same pair with the devices that stay on through the edge on its kept nodes, as the reduction
// finds them in the cells: the upper device of an inner node between it and the output (and the
// middle one of three inside the node), a precharged node's lower devices down to the rail, and a
// side node's joining device. Their gate capacitance is larger than the kit's, so the channels move
// the answer well beyond the bounds of the comparisons.
inline cell::SwitchingPair withHeldChannels(cell::SwitchingPair pair)
{
    using Node = cell::HeldChannel::Node;
    auto held = [&](const device::DeviceKind& kind, const device::Geometry& geometry, Node first, double firstShare,
                    Node second, double secondShare, double body) {
        cell::HeldChannel device;
        device.name = "XH" + std::to_string(pair.held.size());
        device.kind = kind;
        device.kind.capacitance.gatePerArea = 1.5e-2;
        device.geometry = geometry;
        device.ends[0] = {first, firstShare};
        device.ends[1] = {second, secondShare};
        device.body = body;
        pair.held.push_back(device);
    };
    device::DeviceKind nmos = inverterPair().pullDownKind, pmos = inverterPair().pullUpKind;
    if (pair.pullDownInner)
        held(nmos, pair.pullDownInner->geometry, Node::Output, 1.0, Node::PullDown, 1.0, pair.pullDownInner->body);
    if (pair.pullUpInner) {
        held(pmos, pair.pullUpInner->geometry, Node::Output, 1.0, Node::PullUp, 1.0, pair.pullUpInner->body);
        held(pmos, pair.pullUpInner->geometry, Node::PullUp, 1.0, Node::PullUp, 1.0, pair.pullUpInner->body);
    }
    if (pair.pullDownPrecharged)
        held(nmos, pair.pullDownPrecharged->geometry, Node::PullDown, 1.0, Node::Ground, 1.0, 0.0);
    if (pair.pullUpPrecharged) {
        held(pmos, pair.pullUpPrecharged->geometry, Node::PullUp, 1.0, Node::PullUp, 0.5, pair.pullUpPrecharged->body);
        held(pmos, pair.pullUpPrecharged->geometry, Node::PullUp, 0.5, Node::Supply, 1.0, 0.0);
    }
    if (pair.side)
        held(pair.side->joinKind, pair.side->join, Node::Output, 1.0, Node::Side, 1.0, pair.side->body);
    return pair;
}

}  // namespace ec::test
