#pragma once

#include <map>
#include <string>
#include <vector>

namespace ec::report {

// Rows of signoff/pending: key and reason, in file order.
struct PendingRow {
    std::string key;
    std::string reason;
    int line = 0;
};

std::vector<PendingRow> parsePending(const std::string& text, const std::string& path);
// True when a row of the list has exactly this key.
bool listed(const std::vector<PendingRow>& pending, const std::string& key);

// What a step measured of the parts that can stand on the list: "met KEY" or "unmet KEY reason".
struct Outcome {
    std::string key;
    bool met = false;
    std::string reason;
};

std::vector<Outcome> parseOutcomes(const std::string& text, const std::string& path);
std::string formatOutcomes(const std::vector<Outcome>& outcomes);

// Problems between the list and the measurements: an unmet part without its row, and a row whose
// part was measured and met (stale). Empty when they agree.
std::vector<std::string> compareWithPending(const std::vector<PendingRow>& pending,
                                            const std::vector<Outcome>& outcomes);

}  // namespace ec::report
