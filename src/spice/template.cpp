#include "spice/runner.h"

#include "core/error.h"
#include "core/text.h"
#include "spice/digest.h"
#include "spice/process.h"

#include <cstdlib>
#include <mutex>
#include <set>

namespace ec::spice {

std::string loadTemplate(const std::string& name)
{
    return readFile("spice/" + name + ".sp");
}

std::string render(const std::string& templateName, const std::map<std::string, std::string>& fields)
{
    return renderText(templateName, loadTemplate(templateName), fields);
}

std::string renderText(const std::string& templateName, const std::string& templateText,
                       const std::map<std::string, std::string>& fields)
{
    std::string body;
    std::set<std::string> used;
    std::set<std::string> unfilled;
    size_t position = 0;
    while (true) {
        size_t open = templateText.find("{{", position);
        if (open == std::string::npos) {
            body += templateText.substr(position);
            break;
        }
        size_t close = templateText.find("}}", open + 2);
        if (close == std::string::npos)
            throw Error("template " + templateName + ": '{{' without '}}'");
        body += templateText.substr(position, open - position);
        std::string field = trim(templateText.substr(open + 2, close - open - 2));
        auto found = fields.find(field);
        if (found == fields.end())
            unfilled.insert(field);
        else {
            body += found->second;
            used.insert(field);
        }
        position = close + 2;
    }

    std::string problems;
    for (const std::string& field : unfilled)
        problems += " unfilled field '" + field + "'";
    for (const auto& [field, value] : fields)
        if (!used.count(field))
            problems += " unused value '" + field + "'";
    if (!problems.empty())
        throw Error("template " + templateName + ":" + problems);

    return "* extractcalc " + templateName + " kit=" + kitStamp() + "\n" + body;
}

namespace {

std::string computeKitStamp()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw Error("kit stamp: PDK_ROOT is not set");
    std::string kit = std::string(root) + "/ihp-sg13g2";
    std::string models = kit + "/libs.tech/ngspice/models/";

    // mos_tt, mos_ff and mos_ss include only the mod file, which includes the parm file
    const std::vector<std::string> files = {
        models + "cornerMOSlv.lib",
        models + "sg13g2_moslv_mod.lib",
        models + "sg13g2_moslv_parm.lib",
        kit + "/libs.tech/ngspice/osdi/psp103.osdi",
        kit + "/libs.tech/ngspice/.spiceinit",
        kit + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    };
    Sha256 hash;
    for (const std::string& file : files) {
        if (!fileExists(file))
            throw Error("kit stamp: missing " + file);
        std::string contents = readFile(file);
        hash.update(file.substr(kit.size() - std::string("/ihp-sg13g2").size()) + "\n");
        hash.update(contents);
    }

    // The first line of `ngspice -v` is a row of asterisks, so we take the line naming the version.
    std::string versionOutput = captureOutput({"ngspice", "-v"});
    std::string versionLine;
    for (const std::string& line : split(versionOutput, '\n'))
        if (line.find("ngspice-") != std::string::npos) {
            versionLine = trim(line);
            break;
        }
    if (versionLine.empty())
        throw Error("kit stamp: no version line in the output of 'ngspice -v'");
    hash.update(versionLine + "\n");
    return hash.hexDigest();
}

}  // namespace

std::string kitStamp()
{
    static std::mutex mutex;
    static std::string stamp;
    std::lock_guard<std::mutex> lock(mutex);
    if (stamp.empty())
        stamp = computeKitStamp();
    return stamp;
}

std::string deckHash(const std::string& deckText)
{
    return sha256Hex(deckText);
}

}  // namespace ec::spice
