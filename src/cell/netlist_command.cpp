#include "cell/netlist.h"
#include "core/error.h"
#include "core/options.h"
#include "core/text.h"

#include <cstdio>
#include <string>
#include <vector>

namespace ec {

int runNetlists(const std::vector<std::string>& args)
{
    Options options(args, {"cells"});
    std::vector<std::string> cells = cell::coveredCells();
    if (options.has("cells")) {
        cells.clear();
        for (const std::string& name : split(options.text("cells"), ','))
            if (!trim(name).empty())
                cells.push_back(trim(name));
        if (cells.empty())
            throw Error("netlists: --cells names no cell");
    }

    const std::string relative = "spice/sg13g2_stdcell.spice";
    std::string source = cell::kitStdcellPath(relative);
    if (!fileExists(source))
        throw Error(source + ": no such file");
    std::string text = readFile(source);

    // Parse every cell before writing any, so a bad name leaves no partial set behind.
    std::vector<cell::Subcircuit> copies;
    for (const std::string& name : cells)
        copies.push_back(cell::parseSubcircuit(text, name, source));

    makeDirectories("build/netlists");
    for (const cell::Subcircuit& copy : copies) {
        std::string header = "* " + copy.name + " copied by extractcalc netlists from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/" +
                             relative + " line " + std::to_string(copy.firstLine) + "\n";
        std::string path = "build/netlists/" + copy.name + ".spice";
        writeFileAtomic(path, header + copy.text);
        std::printf("%s\n", path.c_str());
    }
    return 0;
}

}  // namespace ec
