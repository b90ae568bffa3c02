#pragma once

#include <map>
#include <string>
#include <vector>

namespace ec::spice {

struct ProcessStatus {
    int exitCode = -1;        // valid when signal is 0
    int signal = 0;           // the signal that ended the child, or 0
    double cpuSeconds = 0.0;  // user plus system time of the child
};

// Runs argv[0] from PATH without a shell, in `folder`, stdout and stderr to `logPath`, with the
// environment changed by `environment` and a CPU-time limit (0 for none).
ProcessStatus runProcess(const std::vector<std::string>& argv, const std::string& folder,
                         const std::string& logPath, const std::map<std::string, std::string>& environment,
                         long cpuLimitSeconds);

// Standard output and error of a short command. A failure to start it, or a non-zero exit, is an Error.
std::string captureOutput(const std::vector<std::string>& argv);

}  // namespace ec::spice
