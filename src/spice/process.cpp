#include "spice/process.h"

#include "core/error.h"
#include "core/text.h"

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fcntl.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/resource.h>
#include <sys/time.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace ec::spice {

namespace {

std::string findProgram(const std::string& name)
{
    if (name.find('/') != std::string::npos)
        return name;
    const char* path = std::getenv("PATH");
    for (const std::string& folder : split(path ? path : "", ':')) {
        std::string candidate = (folder.empty() ? "." : folder) + "/" + name;
        if (::access(candidate.c_str(), X_OK) == 0)
            return candidate;
    }
    throw Error("cannot find " + name + " in PATH");
}

std::vector<std::string> childEnvironment(const std::map<std::string, std::string>& changes)
{
    std::vector<std::string> entries;
    for (char** entry = environ; *entry; ++entry) {
        std::string text(*entry);
        std::string name = text.substr(0, text.find('='));
        if (!changes.count(name))
            entries.push_back(text);
    }
    for (const auto& [name, value] : changes)
        entries.push_back(name + "=" + value);
    return entries;
}

std::vector<char*> pointers(std::vector<std::string>& texts)
{
    std::vector<char*> result;
    for (std::string& text : texts)
        result.push_back(text.data());
    result.push_back(nullptr);
    return result;
}

ProcessStatus waitFor(pid_t child)
{
    int status = 0;
    struct rusage usage {};
    while (::wait4(child, &status, 0, &usage) < 0)
        if (errno != EINTR)
            throw Error(std::string("wait4 failed: ") + std::strerror(errno));
    ProcessStatus result;
    if (WIFSIGNALED(status))
        result.signal = WTERMSIG(status);
    else
        result.exitCode = WEXITSTATUS(status);
    result.cpuSeconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
                        usage.ru_stime.tv_usec * 1e-6;
    return result;
}

}  // namespace

ProcessStatus runProcess(const std::vector<std::string>& argv, const std::string& folder,
                         const std::string& logPath, const std::map<std::string, std::string>& environment,
                         long cpuLimitSeconds)
{
    // Everything the child needs is prepared here, because after fork in a threaded
    // process only async-signal-safe calls are allowed.
    std::string program = findProgram(argv.at(0));
    std::vector<std::string> arguments = argv;
    std::vector<std::string> variables = childEnvironment(environment);
    std::vector<char*> argumentPointers = pointers(arguments);
    std::vector<char*> variablePointers = pointers(variables);

    pid_t parent = ::getpid();
    pid_t child = ::fork();
    if (child < 0)
        throw Error(std::string("fork failed: ") + std::strerror(errno));
    if (child == 0) {
        // SIGKILL comes when the forking thread ends, not only the process, which is safe because
        // this thread waits for the child below. A parent that died before prctl leaves the child
        // with a new parent and no signal to come, so it ends at once.
        if (::prctl(PR_SET_PDEATHSIG, SIGKILL) != 0 || ::getppid() != parent)
            ::_exit(126);

        if (!folder.empty() && ::chdir(folder.c_str()) != 0)
            ::_exit(126);
        int log = ::open(logPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0 || ::dup2(log, 1) < 0 || ::dup2(log, 2) < 0)
            ::_exit(126);
        ::close(log);
        int null = ::open("/dev/null", O_RDONLY);
        if (null >= 0) {
            ::dup2(null, 0);
            ::close(null);
        }
        if (cpuLimitSeconds > 0) {
            // soft limit sends SIGXCPU, the hard limit a second later SIGKILL
            struct rlimit limit {};
            limit.rlim_cur = static_cast<rlim_t>(cpuLimitSeconds);
            limit.rlim_max = static_cast<rlim_t>(cpuLimitSeconds + 1);
            if (::setrlimit(RLIMIT_CPU, &limit) != 0)
                ::_exit(126);
        }
        ::execve(program.c_str(), argumentPointers.data(), variablePointers.data());
        ::_exit(127);
    }
    return waitFor(child);
}

std::string captureOutput(const std::vector<std::string>& argv)
{
    std::string pattern = (std::filesystem::temp_directory_path() / "extractcalc-capture-XXXXXX").string();
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    int file = ::mkstemp(buffer.data());
    if (file < 0)
        throw Error(std::string("cannot create a temporary file: ") + std::strerror(errno));
    ::close(file);
    std::string path = buffer.data();
    ProcessStatus status;
    std::string output;
    try {
        status = runProcess(argv, "", path, {}, 0);
        output = readFile(path);
    } catch (...) {
        ::unlink(path.c_str());
        throw;
    }
    ::unlink(path.c_str());
    if (status.signal != 0 || status.exitCode != 0)
        throw Error("'" + argv.at(0) + "' failed (exit " + std::to_string(status.exitCode) + ", signal " +
                    std::to_string(status.signal) + ")");
    return output;
}

}  // namespace ec::spice
