#include "core/corner.h"
#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "report/unmet.h"

#include <cstdio>
#include <string>
#include <vector>

namespace ec {

// Compares signoff/pending with what extract and liberty measured at the given corners, and prints
// each measured miss beside its row.
int runPending(const std::vector<std::string>& args)
{
    Options options(args, {"corners", "pending"});
    std::string pendingPath = options.text("pending", "signoff/pending");
    auto pending = report::parsePending(readFile(pendingPath), pendingPath);

    std::vector<report::Outcome> outcomes;
    for (const std::string& corner : split(options.text("corners", defaultCorner().name), ',')) {
        findCorner(corner);
        for (const char* step : {"extract", "liberty"}) {
            std::string path = "build/reports/unmet_" + std::string(step) + "_" + corner + ".txt";
            if (!fileExists(path))
                throw Error(path + " is missing, so the list cannot be compared with " + step + " at " + corner);
            auto found = report::parseOutcomes(readFile(path), path);
            outcomes.insert(outcomes.end(), found.begin(), found.end());
        }
    }
    for (const report::Outcome& outcome : outcomes)
        std::printf("%-7s %s%s\n", outcome.met ? "met" : "unmet", outcome.key.c_str(),
                    outcome.met ? "" : ("  measured: " + outcome.reason).c_str());

    auto problems = report::compareWithPending(pending, outcomes);
    for (const std::string& problem : problems)
        std::printf("pending check: %s\n", problem.c_str());
    if (!problems.empty())
        throw Error(std::to_string(problems.size()) + " disagreements between " + pendingPath + " and the measurements");
    std::printf("pending check: %zu measured parts agree with %s\n", outcomes.size(), pendingPath.c_str());
    return 0;
}

}  // namespace ec
