#pragma once

#include "device/law.h"

#include <string>

namespace ec::device {

// A device kind by its name: a single device ("nmos", "pmos"), or a series stack of `height`
// devices with the switching one at `position`, counted from the rail ("nmos2_1" is a two-high
// NMOS stack switching at the ground end). The others of a stack are held fully on.
struct KindName {
    Type type = Type::Nmos;
    int height = 1;
    int position = 1;

    bool stack() const { return height > 1; }
    std::string text() const;
};

// Error for a name that is not of that form.
KindName parseKindName(const std::string& name);

}  // namespace ec::device
