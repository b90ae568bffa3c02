#include "parasitics/rc_network.h"

#include "core/error.h"
#include "spice/network.h"
#include "spice/runner.h"

namespace ec::parasitics {

RcNetwork buildNetwork(const Net& net)
{
    RcNetwork network;
    network.origin = net.path + ":" + std::to_string(net.line) + ": net " + net.name;

    // SPEF nodes get names of the form nK for the merge, so none can be taken for ground "0"
    std::map<std::string, std::string> labels;
    std::vector<std::string> spefNames;
    auto label = [&](const std::string& node) {
        auto [entry, inserted] = labels.emplace(node, "n" + std::to_string(labels.size()));
        if (inserted)
            spefNames.push_back(node);
        return entry->second;
    };
    std::string driver = label(net.driver);
    for (const std::string& sink : net.sinks)
        label(sink);

    std::vector<spice::NetworkElement> elements;
    for (size_t i = 0; i < net.resistors.size(); ++i) {
        const Resistor& resistor = net.resistors[i];
        elements.push_back({"R" + std::to_string(i), label(resistor.a), label(resistor.b), resistor.ohms});
    }
    for (size_t i = 0; i < net.capacitors.size(); ++i) {
        const Capacitor& capacitor = net.capacitors[i];
        bool floating = !capacitor.other.empty() && !capacitor.coupling;
        elements.push_back({"C" + std::to_string(i), label(capacitor.node),
                            floating ? label(capacitor.other) : "0", capacitor.farads});
    }
    spice::MergedNetwork merged = spice::mergeShorts(elements, {driver});

    // merged groups, the driver's first
    bool lumped = net.resistors.empty();
    std::map<std::string, int> groups;
    auto nodeIndex = [&](const std::string& labelName) {
        if (lumped && !network.nodes.empty())
            return 0;
        auto found = merged.node.find(labelName);
        const std::string& root = found == merged.node.end() ? labelName : found->second;
        auto [entry, inserted] = groups.emplace(root, static_cast<int>(network.nodes.size()));
        if (inserted) {
            network.nodes.push_back(spefNames[std::stoul(root.substr(1))]);
            network.grounded.push_back(0.0);
        }
        return entry->second;
    };
    nodeIndex(driver);
    for (const auto& [node, labelName] : labels)
        network.nodeOf[node] = nodeIndex(labelName);

    for (const Resistor& resistor : net.resistors) {
        int a = network.nodeOf.at(resistor.a);
        int b = network.nodeOf.at(resistor.b);
        if (resistor.ohms >= spice::kMergeOhms && a != b)
            network.resistors.push_back({a, b, resistor.ohms});
    }
    for (const Capacitor& capacitor : net.capacitors) {
        int a = network.nodeOf.at(capacitor.node);
        if (capacitor.other.empty() || capacitor.coupling) {
            network.grounded[a] += capacitor.farads;
            continue;
        }
        int b = network.nodeOf.at(capacitor.other);
        if (a != b)
            network.capacitors.push_back({a, b, capacitor.farads});
    }
    for (const std::string& sink : net.sinks) {
        network.sinks.push_back(sink);
        network.sinkNodes.push_back(network.nodeOf.at(sink));
    }

    // every node must reach the driver
    std::vector<std::vector<int>> neighbours(network.nodes.size());
    for (const Branch& resistor : network.resistors) {
        neighbours[resistor.a].push_back(resistor.b);
        neighbours[resistor.b].push_back(resistor.a);
    }
    std::vector<bool> reached(network.nodes.size(), false);
    std::vector<int> pending{0};
    reached[0] = true;
    while (!pending.empty()) {
        int node = pending.back();
        pending.pop_back();
        for (int next : neighbours[node])
            if (!reached[next]) {
                reached[next] = true;
                pending.push_back(next);
            }
    }
    for (size_t node = 0; node < reached.size(); ++node)
        if (!reached[node])
            throw Error(network.origin + ": node " + network.nodes[node] +
                        " has no path through resistors to the driver " + net.driver);
    return network;
}

}  // namespace ec::parasitics
