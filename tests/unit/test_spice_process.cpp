#include "core/error.h"
#include "spice/process.h"
#include "temporary_folder.h"

#include <gtest/gtest.h>

#include <csignal>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

using namespace ec;
using namespace ec::spice;

namespace {

// State letter from /proc/<pid>/stat, or 0 once the process is gone
char stateOf(pid_t pid)
{
    std::ifstream file("/proc/" + std::to_string(pid) + "/stat");
    std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    size_t name = text.rfind(')');
    if (!file.is_open() || name == std::string::npos || name + 2 >= text.size())
        return 0;
    return text[name + 2];
}

pid_t readPid(const std::string& path)
{
    std::ifstream file(path);
    long pid = 0;
    return file >> pid ? static_cast<pid_t>(pid) : 0;
}

}  // namespace

// A process that runs a child through runProcess is killed, and the child must end with it, as an
// ngspice run does when `extractcalc calibrate` is killed.
TEST(SpiceProcess, ChildEndsWithItsParent)
{
    std::string folder = temporaryFolder("extractcalc-process");
    std::string pidPath = folder + "/child.pid";

    // The orphaned child comes to this process rather than to PID 1, which may never reap it, so
    // its pid is not reused before we reap it and no zombie is left behind.
    ASSERT_EQ(::prctl(PR_SET_CHILD_SUBREAPER, 1), 0);

    // the shell writes its pid and becomes the sleep under the same pid
    pid_t parent = ::fork();
    ASSERT_GE(parent, 0);
    if (parent == 0) {
        try {
            runProcess({"sh", "-c", "echo $$ > child.tmp && mv child.tmp child.pid && exec sleep 30"}, folder,
                       folder + "/child.log", {}, 0);
        } catch (...) {
        }
        ::_exit(0);
    }

    pid_t child = 0;
    for (int poll = 0; poll < 1000 && child == 0; ++poll) {
        child = readPid(pidPath);
        if (child == 0)
            ::usleep(10000);
    }
    char before = child ? stateOf(child) : 0;
    ::kill(parent, SIGKILL);
    ::waitpid(parent, nullptr, 0);

    bool ended = false;
    for (int poll = 0; poll < 200 && child != 0 && !ended; ++poll) {
        char now = stateOf(child);
        ended = now == 0 || now == 'Z';
        if (!ended)
            ::usleep(10000);
    }
    if (child != 0) {
        if (!ended)
            ::kill(child, SIGKILL);
        ::waitpid(child, nullptr, 0);
    }
    ::prctl(PR_SET_CHILD_SUBREAPER, 0);
    std::filesystem::remove_all(folder);

    ASSERT_NE(child, 0) << "the child never wrote " << pidPath;
    ASSERT_NE(before, 0) << "the child " << child << " ended before its parent was killed";
    EXPECT_TRUE(ended) << "the child " << child << " still runs 200 polls after its parent was killed";
}

TEST(SpiceProcess, MissingProgramOrFailedCommandFails)
{
    try {
        runProcess({"nokit-no-such-program"}, "", "/dev/null", {}, 0);
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()), "cannot find nokit-no-such-program in PATH");
    }
    try {
        captureOutput({"sh", "-c", "exit 3"});
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()), "'sh' failed (exit 3, signal 0)");
    }
}
