#include "core/corner.h"

#include "core/error.h"

namespace ec {

const std::vector<Corner>& allCorners()
{
    static const std::vector<Corner> corners = {
        {"tt_1p20V_m40C", "tt", 1.20, -40, ""},
        {"tt_1p20V_27C", "tt", 1.20, 27, "typ_1p20V_25C"},
        {"tt_1p20V_125C", "tt", 1.20, 125, ""},
        {"ff_1p32V_m40C", "ff", 1.32, -40, "fast_1p32V_m40C"},
        {"ff_1p32V_27C", "ff", 1.32, 27, ""},
        {"ff_1p32V_125C", "ff", 1.32, 125, ""},
        {"ss_1p08V_m40C", "ss", 1.08, -40, ""},
        {"ss_1p08V_27C", "ss", 1.08, 27, ""},
        {"ss_1p08V_125C", "ss", 1.08, 125, "slow_1p08V_125C"},
    };
    return corners;
}

const Corner& findCorner(const std::string& name)
{
    for (const Corner& corner : allCorners())
        if (corner.name == name)
            return corner;
    std::string names;
    for (const Corner& corner : allCorners())
        names += (names.empty() ? "" : ", ") + corner.name;
    throw Error("unknown corner '" + name + "', expected one of " + names);
}

const Corner& defaultCorner()
{
    return findCorner("tt_1p20V_27C");
}

}  // namespace ec
