#include "core/corner.h"
#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "device/extract.h"
#include "report/unmet.h"

#include <cstdio>
#include <string>
#include <vector>

namespace ec {

int runExtract(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "workers"});
    const Corner& corner = findCorner(options.text("corner", defaultCorner().name));

    device::ExtractOptions extractOptions;
    extractOptions.workers = options.integer("workers", 0);
    extractOptions.command = "extractcalc extract";
    for (const std::string& arg : args)
        extractOptions.command += " " + arg;

    device::ExtractResult result = device::extractCorner(corner, extractOptions);

    std::string modelPath = extractOptions.buildDir + "/models/" + corner.name + ".model";
    std::string reportPath = extractOptions.buildDir + "/reports/extract_" + corner.name + ".txt";
    makeDirectories(extractOptions.buildDir + "/models");
    makeDirectories(extractOptions.buildDir + "/reports");
    device::writeModelFile(modelPath, result.model, extractOptions.command);
    writeFileAtomic(reportPath, device::formatReport(result));
    std::printf("wrote %s and %s\n", modelPath.c_str(), reportPath.c_str());

    std::vector<report::Outcome> outcomes;
    for (const device::KindResult& kind : result.kinds) {
        device::PointError worst = device::worstError(kind.playback.spice);
        device::PointError own = device::worstError(kind.playback.own);
        if (own.ratio > worst.ratio)
            worst = own;
        std::string key = "device:" + kind.spec.name + "/" + corner.name;
        std::string reason;
        if (!kind.lawMet) {
            char text[256];
            std::snprintf(text, sizeof text, "current law worst %.2f%% at %s (%.2f of the bound)", worst.percent,
                          worst.where.c_str(), worst.ratio);
            reason = text;
        }
        if (!kind.chargeMet)
            reason += std::string(reason.empty() ? "" : ", ") + "charge error above 3%";
        outcomes.push_back({key, reason.empty(), reason});
        if (!reason.empty())
            std::printf("unmet %s %s\n", key.c_str(), reason.c_str());
    }
    writeFileAtomic(extractOptions.buildDir + "/reports/unmet_extract_" + corner.name + ".txt",
                    report::formatOutcomes(outcomes));
    return 0;
}

}  // namespace ec
