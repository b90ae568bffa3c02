#include "liberty/lef.h"

#include "cell/netlist.h"
#include "core/error.h"
#include "core/text.h"

namespace ec::liberty {

std::string kitLefPath()
{
    return cell::kitStdcellPath("lef/sg13g2_stdcell.lef");
}

MacroSize parseMacroSize(const std::string& lefText, const std::string& macro, const std::string& sourceName)
{
    std::vector<std::string> lines = split(lefText, '\n');
    bool inside = false;
    for (size_t i = 0; i < lines.size(); ++i) {
        std::vector<std::string> fields = splitWhitespace(lines[i]);
        if (fields.empty())
            continue;
        std::string where = sourceName + ":" + std::to_string(i + 1);
        if (!inside) {
            inside = fields.size() >= 2 && fields[0] == "MACRO" && fields[1] == macro;
            continue;
        }
        if (fields[0] == "END" && fields.size() >= 2 && fields[1] == macro)
            throw Error(where + ": macro " + macro + " has no SIZE");
        if (fields[0] != "SIZE")
            continue;
        if (fields.size() != 5 || fields[2] != "BY" || fields[4] != ";")
            throw Error(where + ": cannot read SIZE of " + macro);
        MacroSize size{parseNumber(fields[1], where), parseNumber(fields[3], where)};
        if (size.width <= 0 || size.height <= 0)
            throw Error(where + ": SIZE of " + macro + " is not positive");
        return size;
    }
    throw Error(sourceName + ": no macro " + macro);
}

MacroSize readMacroSize(const std::string& lefPath, const std::string& macro)
{
    if (!fileExists(lefPath))
        throw Error(lefPath + ": no such file");
    return parseMacroSize(readFile(lefPath), macro, lefPath);
}

}  // namespace ec::liberty
