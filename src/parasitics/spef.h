#pragma once

#include <map>
#include <string>
#include <vector>

namespace ec::parasitics {

enum class Direction { Input, Output, Bidirectional };

// A *P port or *I instance pin of a net, by its resolved name (u1:Y, or the port name).
struct Connection {
    std::string name;
    bool port = false;
    Direction direction = Direction::Input;
    int line = 0;
};

struct Resistor {
    std::string a;
    std::string b;
    double ohms = 0.0;
    int line = 0;
};

// A grounded capacitor leaves `other` empty. A capacitor to a node of another net is a coupling
// capacitor and is grounded here at `node`. OpenRCX lists it under both nets, so its other end is
// grounded with the other net. With `other` a node of the same net, it joins the two nodes.
struct Capacitor {
    std::string node;
    std::string other;
    bool coupling = false;
    double farads = 0.0;
    int line = 0;
};

struct Net {
    std::string name;
    std::string path;
    int line = 0;  // of its *D_NET
    double total = 0.0;  // F, as its *D_NET line states it
    std::string driver;
    std::vector<std::string> sinks;
    std::vector<Connection> connections;
    std::vector<Capacitor> capacitors;
    std::vector<Resistor> resistors;
};

struct Spef {
    std::string path;
    std::string design;
    double ohmsPerUnit = 0.0;
    double faradsPerUnit = 0.0;
    std::map<std::string, Direction> ports;
    std::vector<Net> nets;

    const Net& net(const std::string& name) const;
};

// The subset of IEEE 1481 that OpenRCX writes. Every error names the file and line.
Spef readSpef(const std::string& path);
Spef parseSpef(const std::string& text, const std::string& path);

}  // namespace ec::parasitics
