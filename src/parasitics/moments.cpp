#include "parasitics/moments.h"

#include "core/error.h"
#include "core/text.h"

#include <Eigen/Sparse>

#include <cmath>

namespace ec::parasitics {

namespace {

void collectSinks(const RcNetwork& network, const std::vector<double>& v1, const std::vector<double>& v2,
                  NetMoments& moments)
{
    for (size_t i = 0; i < network.sinks.size(); ++i) {
        int node = network.sinkNodes[i];
        moments.sinks.push_back({network.sinks[i], v1[node], v2[node]});
    }
}

// Each subtree's admittance seen through the resistor above it is Y / (1 + R Y), which to third
// order adds -R y1^2 to y2 and -2 R y1 y2 + R^2 y1^3 to y3.
NetMoments treeMoments(const RcNetwork& network)
{
    size_t count = network.nodes.size();
    std::vector<std::vector<std::pair<int, double>>> neighbours(count);
    for (const Branch& resistor : network.resistors) {
        neighbours[resistor.a].push_back({resistor.b, resistor.value});
        neighbours[resistor.b].push_back({resistor.a, resistor.value});
    }

    // breadth-first order from the driver
    std::vector<int> order{0};
    std::vector<int> parent(count, -1);
    std::vector<double> ohms(count, 0.0);
    parent[0] = 0;
    for (size_t next = 0; next < order.size(); ++next) {
        int node = order[next];
        for (auto [child, value] : neighbours[node]) {
            if (parent[child] >= 0)
                continue;
            parent[child] = node;
            ohms[child] = value;
            order.push_back(child);
        }
    }
    if (order.size() != count)
        throw Error(network.origin + ": network is not connected to its driver");

    // admittance, leaves first
    std::vector<Admittance> below(count);
    for (size_t node = 0; node < count; ++node)
        below[node].y1 = network.grounded[node];
    for (auto it = order.rbegin(); it != order.rend(); ++it) {
        int node = *it;
        if (node == 0)
            continue;
        const Admittance& y = below[node];
        double r = ohms[node];
        Admittance& up = below[parent[node]];
        up.y1 += y.y1;
        up.y2 += y.y2 - r * y.y1 * y.y1;
        up.y3 += y.y3 - 2.0 * r * y.y1 * y.y2 + r * r * y.y1 * y.y1 * y.y1;
    }

    // first voltage moment, from the capacitance below each resistor
    std::vector<double> v1(count, 0.0);
    for (int node : order)
        if (node != 0)
            v1[node] = v1[parent[node]] - ohms[node] * below[node].y1;

    // second voltage moment, from the charge moment C v1 below each resistor
    std::vector<double> charge(count, 0.0);
    for (size_t node = 0; node < count; ++node)
        charge[node] = network.grounded[node] * v1[node];
    for (auto it = order.rbegin(); it != order.rend(); ++it)
        if (*it != 0)
            charge[parent[*it]] += charge[*it];
    std::vector<double> v2(count, 0.0);
    for (int node : order)
        if (node != 0)
            v2[node] = v2[parent[node]] - ohms[node] * charge[node];

    NetMoments moments;
    moments.admittance = below[0];
    moments.tree = true;
    collectSinks(network, v1, v2, moments);
    return moments;
}

// With the driver held at 1 V, G v_k = -C v_{k-1} on the other nodes and v_k = 0 at the driver
// for k >= 1. The current flows to ground through the grounded capacitors alone, so
// y_k = sum of Cg v_{k-1}.
NetMoments matrixMoments(const RcNetwork& network)
{
    int count = static_cast<int>(network.nodes.size());
    int unknowns = count - 1;

    std::vector<Eigen::Triplet<double>> entries;
    for (const Branch& resistor : network.resistors) {
        double g = 1.0 / resistor.value;
        int a = resistor.a - 1;
        int b = resistor.b - 1;
        if (a >= 0)
            entries.emplace_back(a, a, g);
        if (b >= 0)
            entries.emplace_back(b, b, g);
        if (a >= 0 && b >= 0) {
            entries.emplace_back(a, b, -g);
            entries.emplace_back(b, a, -g);
        }
    }
    Eigen::SparseMatrix<double> conductance(unknowns, unknowns);
    conductance.setFromTriplets(entries.begin(), entries.end());

    Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>> solver;
    if (unknowns > 0) {
        solver.compute(conductance);
        if (solver.info() != Eigen::Success)
            throw Error(network.origin + ": conductance matrix is singular");
    }

    // capacitor currents per unit s for node voltages v
    auto chargeOf = [&](const Eigen::VectorXd& v) {
        Eigen::VectorXd charge(count);
        for (int node = 0; node < count; ++node)
            charge[node] = network.grounded[node] * v[node];
        for (const Branch& capacitor : network.capacitors) {
            double flow = capacitor.value * (v[capacitor.a] - v[capacitor.b]);
            charge[capacitor.a] += flow;
            charge[capacitor.b] -= flow;
        }
        return charge;
    };
    auto next = [&](const Eigen::VectorXd& previous) {
        Eigen::VectorXd v = Eigen::VectorXd::Zero(count);
        if (unknowns == 0)
            return v;
        Eigen::VectorXd rhs = -chargeOf(previous).tail(unknowns);
        v.tail(unknowns) = solver.solve(rhs);
        if (solver.info() != Eigen::Success || !v.allFinite())
            throw Error(network.origin + ": sparse solve of the moments failed");
        return v;
    };

    Eigen::VectorXd v0 = Eigen::VectorXd::Ones(count);
    Eigen::VectorXd v1 = next(v0);
    Eigen::VectorXd v2 = next(v1);
    Eigen::Map<const Eigen::VectorXd> grounded(network.grounded.data(), count);

    NetMoments moments;
    moments.admittance = {grounded.sum(), grounded.dot(v1), grounded.dot(v2)};
    collectSinks(network, std::vector<double>(v1.data(), v1.data() + count),
                 std::vector<double>(v2.data(), v2.data() + count), moments);
    return moments;
}

}  // namespace

NetMoments computeMoments(const RcNetwork& network, Solve solve)
{
    if (network.nodes.empty() || network.grounded.size() != network.nodes.size())
        throw Error(network.origin + ": network has no driver node");
    bool tree = solve == Solve::Automatic && network.capacitors.empty() &&
                network.resistors.size() + 1 == network.nodes.size();
    return tree ? treeMoments(network) : matrixMoments(network);
}

timing::PiLoad piModel(const Admittance& admittance, const std::string& origin)
{
    auto [y1, y2, y3] = admittance;
    std::string moments =
        " from y1 = " + formatNumber(y1) + ", y2 = " + formatNumber(y2) + ", y3 = " + formatNumber(y3);
    if (!std::isfinite(y1) || !std::isfinite(y2) || !std::isfinite(y3) || y1 < 0.0)
        throw Error(origin + ": no pi model" + moments);

    if (y2 == 0.0) {
        if (y3 != 0.0)
            throw Error(origin + ": pi model not realizable" + moments);
        return {y1, 0.0, 0.0};
    }

    double c2 = y2 * (y2 / y3);
    double r = -(y3 / y2) * (y3 / y2) / y2;
    double c1 = y1 - c2;
    if (c1 < 0.0 && c1 >= -kRoundoffC1 * y1)
        c1 = 0.0;
    if (!(c1 >= 0.0 && r > 0.0 && c2 > 0.0) || !std::isfinite(r) || !std::isfinite(c2))
        throw Error(origin + ": pi model not realizable, C1 = " + formatNumber(c1) + ", R = " + formatNumber(r) +
                    ", C2 = " + formatNumber(c2) + moments);
    return {c1, r, c2};
}

}  // namespace ec::parasitics
