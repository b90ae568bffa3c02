#include "spice/network.h"

#include "core/error.h"
#include "core/text.h"
#include "spice/runner.h"

#include <cctype>
#include <cmath>
#include <set>

namespace ec::spice {

namespace {

class NodeGroups {
public:
    int index(const std::string& node)
    {
        auto [entry, inserted] = indices_.emplace(node, static_cast<int>(parents_.size()));
        if (inserted) {
            parents_.push_back(entry->second);
            names_.push_back(node);
        }
        return entry->second;
    }

    int root(int node)
    {
        while (parents_[node] != node)
            node = parents_[node] = parents_[parents_[node]];
        return node;
    }

    void join(int into, int from) { parents_[root(from)] = root(into); }

    const std::string& name(int node) const { return names_[node]; }
    const std::map<std::string, int>& indices() const { return indices_; }

private:
    std::map<std::string, int> indices_;
    std::vector<int> parents_;
    std::vector<std::string> names_;
};

char kindOf(const NetworkElement& element)
{
    char kind = element.name.empty() ? '?' : static_cast<char>(std::toupper(static_cast<unsigned char>(element.name[0])));
    if (kind != 'R' && kind != 'C')
        throw Error("network element '" + element.name + "' is neither a resistor nor a capacitor");
    if (!std::isfinite(element.value) || element.value < 0.0)
        throw Error("network element " + element.name + " has value " + formatNumber(element.value));
    if (element.a.empty() || element.b.empty())
        throw Error("network element " + element.name + " lacks a node");
    return kind;
}

}  // namespace

MergedNetwork mergeShorts(const std::vector<NetworkElement>& elements, const std::vector<std::string>& keep)
{
    std::set<std::string> kept(keep.begin(), keep.end());
    kept.insert("0");

    NodeGroups groups;
    for (const NetworkElement& element : elements) {
        kindOf(element);
        groups.index(element.a);
        groups.index(element.b);
    }

    // shorts, with a kept node as the root of every group that has one
    MergedNetwork merged;
    NodeGroups connected;
    for (const NetworkElement& element : elements) {
        if (kindOf(element) != 'R' || element.value >= kMergeOhms)
            continue;
        int aConnected = connected.root(connected.index(element.a));
        int bConnected = connected.root(connected.index(element.b));
        if (aConnected == bConnected)
            continue;
        connected.join(aConnected, bConnected);

        int a = groups.root(groups.index(element.a));
        int b = groups.root(groups.index(element.b));
        bool aKept = kept.count(groups.name(a)) > 0;
        bool bKept = kept.count(groups.name(b)) > 0;
        if (aKept && bKept)
            merged.lines.push_back("V" + element.name + " " + groups.name(a) + " " + groups.name(b) + " 0");
        else if (bKept)
            groups.join(b, a);
        else
            groups.join(a, b);
    }

    // A group tied by 0 V sources keeps several roots, so each node maps to its own root.
    for (const auto& [node, index] : groups.indices())
        merged.node[node] = groups.name(groups.root(index));

    for (const NetworkElement& element : elements) {
        char kind = kindOf(element);
        if (kind == 'R' && element.value < kMergeOhms)
            continue;
        const std::string& a = merged.node[element.a];
        const std::string& b = merged.node[element.b];
        if (a == b)
            continue;
        merged.lines.push_back(element.name + " " + a + " " + b + " " + formatNumber(element.value));
    }
    return merged;
}

std::vector<std::string> networkLines(const std::vector<NetworkElement>& elements,
                                      const std::vector<std::string>& keep)
{
    return mergeShorts(elements, keep).lines;
}

}  // namespace ec::spice
