#include "spice/runner.h"

#include "core/error.h"
#include "core/text.h"
#include "spice/process.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <sys/file.h>
#include <unistd.h>

namespace ec::spice {

double DeckResult::value(const std::string& valueName) const
{
    if (!ok)
        throw Error("deck " + name + " failed: " + error);
    auto found = values.find(valueName);
    if (found == values.end())
        throw Error("deck " + name + " has no result " + valueName);
    return found->second;
}

namespace {

std::string cachePath(const std::string& buildDir, const std::string& hash)
{
    return buildDir + "/cache/" + hash.substr(0, 2) + "/" + hash;
}

// A cache file that does not parse, or lacks a declared name, counts as a miss.
bool readCache(const std::string& path, const std::vector<std::string>& declared,
               std::map<std::string, double>& values)
{
    if (!fileExists(path))
        return false;
    std::map<std::string, double> read;
    try {
        for (const std::string& line : split(readFile(path), '\n')) {
            if (trim(line).empty())
                continue;
            size_t equals = line.find('=');
            if (equals == std::string::npos)
                return false;
            std::string name = trim(line.substr(0, equals));
            if (name.empty() || !read.emplace(name, parseNumber(line.substr(equals + 1), path)).second)
                return false;
        }
    } catch (const Error&) {
        return false;
    }
    std::map<std::string, double> selected;
    for (const std::string& name : declared) {
        auto found = read.find(name);
        if (found == read.end())
            return false;
        selected.emplace(name, found->second);
    }
    values = selected;
    return true;
}

void writeCache(const std::string& path, const std::map<std::string, double>& values)
{
    std::string contents;
    for (const auto& [name, value] : values)
        contents += name + " = " + formatNumber(value) + "\n";
    writeFileAtomic(path, contents);
}

bool hasOneThreadSetting(const std::string& text)
{
    for (const std::string& line : split(text, '\n')) {
        std::vector<std::string> words = splitWhitespace(toLower(line));
        std::string joined;
        for (const std::string& word : words)
            joined += word;
        if (joined == "setnum_threads=1")
            return true;
    }
    return false;
}

std::string safeFileName(const std::string& name)
{
    std::string result;
    for (char c : name)
        result += (std::isalnum(static_cast<unsigned char>(c)) || c == '-' || c == '_' || c == '.') ? c : '_';
    return result.empty() ? "deck" : result;
}

// Serializes use of one run folder between runners and processes sharing a build folder.
class FolderLock {
public:
    explicit FolderLock(const std::string& folder)
    {
        std::string path = folder + "/lock";
        descriptor_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (descriptor_ < 0)
            throw Error("cannot open " + path + ": " + std::strerror(errno));
        while (::flock(descriptor_, LOCK_EX) != 0)
            if (errno != EINTR)
                throw Error("cannot lock " + path + ": " + std::strerror(errno));
    }
    ~FolderLock() { ::close(descriptor_); }
    FolderLock(const FolderLock&) = delete;
    FolderLock& operator=(const FolderLock&) = delete;

private:
    int descriptor_ = -1;
};

// One line a deck run, so the cost of a step can be summed by kind of deck. A single write of a
// short line to a file opened for appending is not interleaved with other workers' lines.
void appendCpuLine(const std::string& buildDir, const std::string& name, double seconds)
{
    makeDirectories(buildDir + "/runs");
    std::string path = buildDir + "/runs/cpu.log";
    int descriptor = ::open(path.c_str(), O_WRONLY | O_CREAT | O_APPEND | O_CLOEXEC, 0644);
    if (descriptor < 0)
        return;
    std::string line = name + " " + formatNumber(seconds) + "\n";
    ssize_t written = ::write(descriptor, line.data(), line.size());
    (void)written;
    ::close(descriptor);
}

std::string spiceinitPath()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw Error("PDK_ROOT is not set");
    return std::string(root) + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit";
}

}  // namespace

Runner::Runner(RunnerOptions options) : options_(std::move(options)), pool_(options_.workers) {}

DeckResult Runner::runOne(const Deck& deck)
{
    return run({deck}).front();
}

std::string failedDecks(const std::vector<DeckResult>& results)
{
    std::string text;
    for (const DeckResult& result : results)
        if (!result.ok)
            text += "\n  deck " + result.name + ": " + result.error;
    return text;
}

std::vector<DeckResult> Runner::run(const std::vector<Deck>& decks)
{
    std::vector<DeckResult> results(decks.size());
    pool_.forEach(decks.size(), [&](size_t index, int worker) { results[index] = runInFolder(decks[index], worker); });
    return results;
}

void Runner::runJobs(const std::vector<std::function<void()>>& jobs)
{
    pool_.forEach(jobs.size(), [&](size_t index, int) { jobs[index](); });
}

DeckResult Runner::runInFolder(const Deck& deck, int worker)
{
    DeckResult result;
    result.name = deck.name;
    try {
        if (!hasOneThreadSetting(deck.text))
            throw Error("the deck lacks 'set num_threads=1'");

        std::string hash = deckHash(deck.text);
        std::string cacheFile = cachePath(options_.buildDir, hash);
        if (options_.useCache && readCache(cacheFile, deck.results, result.values)) {
            result.ok = true;
            result.cached = true;
            return result;
        }

        std::string folder = options_.buildDir + "/runs/w" + std::to_string(worker);
        makeDirectories(folder);
        FolderLock lock(folder);
        std::filesystem::copy_file(spiceinitPath(), folder + "/.spiceinit",
                                   std::filesystem::copy_options::overwrite_existing);
        writeFileAtomic(folder + "/deck.sp", deck.text);

        long cpuLimit = std::max(1L, static_cast<long>(std::ceil(10.0 * deck.expectedCpuSeconds)));
        ProcessStatus status = runProcess({"ngspice", "-b", "deck.sp"}, folder, "deck.log",
                                          {{"PDK", "ihp-sg13g2"}, {"OMP_NUM_THREADS", "1"}}, cpuLimit);
        std::string log = readFile(folder + "/deck.log");
        appendCpuLine(options_.buildDir, deck.name, status.cpuSeconds);

        try {
            if ((status.signal == SIGXCPU || status.signal == SIGKILL) && status.cpuSeconds >= cpuLimit - 0.5)
                throw Error("the CPU-time guard ended ngspice after " + formatNumber(status.cpuSeconds) +
                            " s (limit " + std::to_string(cpuLimit) + " s)");
            if (status.signal != 0)
                throw Error("ngspice ended by signal " + std::to_string(status.signal));
            if (status.exitCode != 0) {
                std::string line = firstErrorLine(log);
                throw Error("ngspice exited with status " + std::to_string(status.exitCode) +
                            (line.empty() ? "" : ": " + line));
            }
            result.values = parseResults(log, deck.results);
        } catch (const Error& failure) {
            // keep the failed deck and its log, because the run folder is reused
            std::string kept = options_.buildDir + "/runs/failed/" + safeFileName(deck.name);
            writeFileAtomic(kept + ".sp", deck.text);
            writeFileAtomic(kept + ".log", log);
            throw Error(std::string(failure.what()) + " (log in " + kept + ".log)");
        }

        result.ok = true;
        if (options_.useCache)
            writeCache(cacheFile, result.values);
    } catch (const std::exception& failure) {
        result.ok = false;
        result.cached = false;
        result.values.clear();
        result.error = "deck " + deck.name + ": " + failure.what();
    }
    return result;
}

}  // namespace ec::spice
