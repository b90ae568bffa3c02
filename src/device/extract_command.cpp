#include "core/corner.h"
#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "device/extract.h"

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

    for (const device::KindResult& kind : result.kinds) {
        device::PointError worst = device::worstError(kind.playback.spice);
        device::PointError own = device::worstError(kind.playback.own);
        if (own.ratio > worst.ratio)
            worst = own;
        if (!kind.lawMet)
            std::printf("unmet device:%s/%s worst %.2f%% at %s (%.2f of the bound)\n", kind.spec.name.c_str(),
                        corner.name.c_str(), worst.percent, worst.where.c_str(), worst.ratio);
        if (!kind.chargeMet)
            std::printf("unmet device:%s/%s charge error above 3%%\n", kind.spec.name.c_str(), corner.name.c_str());
    }
    return 0;
}

}  // namespace ec
