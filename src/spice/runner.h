#pragma once

#include "spice/pool.h"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace ec::spice {

// One ngspice batch run. Every name in `results` must be printed by the deck as "name = value".
struct Deck {
    std::string name;
    std::string text;
    std::vector<std::string> results;
    double expectedCpuSeconds = 5.0;  // the CPU-time guard ends the run at ten times this
};

struct DeckResult {
    std::string name;
    bool ok = false;
    bool cached = false;
    std::string error;                     // names the deck and says why it failed
    std::map<std::string, double> values;  // every declared name, and only when ok

    // Throws Error naming the deck when the deck failed or lacks the value.
    double value(const std::string& name) const;
};

struct RunnerOptions {
    std::string buildDir = "build";
    int workers = 0;        // 0 takes the number of cores, a negative count is an error
    bool useCache = true;
};

// A fixed pool of workers, each with its own run folder build/runs/w<k>. A worker writes the deck
// there beside a copy of the kit's .spiceinit and runs `ngspice -b` with one thread. Every run
// adds a line "<deck name> <CPU seconds>" to build/runs/cpu.log, for the budget.
class Runner {
public:
    explicit Runner(RunnerOptions options = {});
    std::vector<DeckResult> run(const std::vector<Deck>& decks);
    DeckResult runOne(const Deck& deck);

    // Other work on the same workers, as Pool::forEach runs it. Jobs may call run().
    void runJobs(const std::vector<std::function<void()>>& jobs);
    int workers() const { return pool_.workers(); }

private:
    DeckResult runInFolder(const Deck& deck, int worker);

    RunnerOptions options_;
    Pool pool_;
};

// The failed decks of a run, a line "\n  deck NAME: ERROR" each, or "" when every deck ran.
std::string failedDecks(const std::vector<DeckResult>& results);

// Result lines of an ngspice log. Throws Error when a declared name is missing, not a finite
// number, or when the log shows an ngspice error.
std::map<std::string, double> parseResults(const std::string& log,
                                           const std::vector<std::string>& declared);

// The first line of a log that shows an ngspice error, or "".
std::string firstErrorLine(const std::string& log);

// spice/<name>.sp from the project root (the working folder).
std::string loadTemplate(const std::string& name);

// Fills every {{field}}. An unfilled field or an unused value is an error. The rendered deck
// starts with the title line "* extractcalc <name> kit=<stamp>".
std::string render(const std::string& templateName, const std::map<std::string, std::string>& fields);

// As render, with the template text given.
std::string renderText(const std::string& templateName, const std::string& templateText,
                       const std::map<std::string, std::string>& fields);

// Cache key of a deck: SHA-256 of its text.
std::string deckHash(const std::string& deckText);

// SHA-256 over the kit's model files, its standard-cell netlist and the ngspice version line.
std::string kitStamp();

// A resistor below this value merges its two nodes, in our networks and in every deck.
constexpr double kMergeOhms = 1e-3;

}  // namespace ec::spice
