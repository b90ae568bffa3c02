#include "report/unmet.h"

#include "core/error.h"
#include "core/text.h"

#include <set>
#include <sstream>

namespace ec::report {

std::vector<PendingRow> parsePending(const std::string& text, const std::string& path)
{
    std::vector<PendingRow> rows;
    std::set<std::string> keys;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string body = trim(line);
        if (body.empty() || body[0] == '#')
            continue;
        size_t space = body.find_first_of(" \t");
        if (space == std::string::npos)
            throw Error(path + ":" + std::to_string(number) + ": row '" + body + "' has no reason");
        PendingRow row{body.substr(0, space), trim(body.substr(space)), number};
        if (row.key.find(':') == std::string::npos)
            throw Error(path + ":" + std::to_string(number) + ": key '" + row.key + "' has no colon");
        if (!keys.insert(row.key).second)
            throw Error(path + ":" + std::to_string(number) + ": key '" + row.key + "' stands twice");
        rows.push_back(row);
    }
    return rows;
}

std::vector<Outcome> parseOutcomes(const std::string& text, const std::string& path)
{
    std::vector<Outcome> outcomes;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string body = trim(line);
        if (body.empty())
            continue;
        auto fields = splitWhitespace(body);
        std::string where = path + ":" + std::to_string(number);
        if (fields.size() < 2 || (fields[0] != "met" && fields[0] != "unmet"))
            throw Error(where + ": expected 'met KEY' or 'unmet KEY reason'");
        Outcome outcome{fields[1], fields[0] == "met", ""};
        if (!outcome.met) {
            size_t at = body.find(fields[1]) + fields[1].size();
            outcome.reason = trim(body.substr(at));
            if (outcome.reason.empty())
                throw Error(where + ": unmet " + outcome.key + " has no measured reason");
        } else if (fields.size() != 2) {
            throw Error(where + ": a met line holds only its key");
        }
        outcomes.push_back(outcome);
    }
    return outcomes;
}

std::string formatOutcomes(const std::vector<Outcome>& outcomes)
{
    std::ostringstream out;
    for (const Outcome& outcome : outcomes)
        out << (outcome.met ? "met " : "unmet ") << outcome.key
            << (outcome.met ? "" : " " + outcome.reason) << '\n';
    return out.str();
}

namespace {

// "NAME:liberty:CELL/CORNER/present" is also covered by the whole corner's row
// "NAME:liberty:CORNER/present".
std::string cornerKey(const std::string& key)
{
    const std::string marker = ":liberty:";
    const std::string tail = "/present";
    size_t at = key.find(marker);
    if (at == std::string::npos || key.size() < tail.size() ||
        key.compare(key.size() - tail.size(), tail.size(), tail) != 0)
        return "";
    std::string middle = key.substr(at + marker.size(), key.size() - tail.size() - at - marker.size());
    size_t slash = middle.find('/');
    if (slash == std::string::npos)
        return "";
    return key.substr(0, at + marker.size()) + middle.substr(slash + 1) + tail;
}

}  // namespace

bool listed(const std::vector<PendingRow>& pending, const std::string& key)
{
    for (const PendingRow& row : pending)
        if (row.key == key)
            return true;
    return false;
}

std::vector<std::string> compareWithPending(const std::vector<PendingRow>& pending,
                                            const std::vector<Outcome>& outcomes)
{
    std::map<std::string, const PendingRow*> rows;
    for (const PendingRow& row : pending)
        rows[row.key] = &row;
    std::vector<std::string> problems;
    std::set<std::string> reported;
    for (const Outcome& outcome : outcomes) {
        auto row = rows.find(outcome.key);
        std::string corner = cornerKey(outcome.key);
        auto cornerRow = corner.empty() ? rows.end() : rows.find(corner);
        if (!outcome.met && row == rows.end() && cornerRow == rows.end())
            problems.push_back("unmet " + outcome.key + " has no row in signoff/pending (" + outcome.reason + ")");
        if (outcome.met && row != rows.end())
            problems.push_back("stale row " + outcome.key + " at line " + std::to_string(row->second->line) +
                               ": the part is met now, remove the row");
        if (outcome.met && cornerRow != rows.end() && reported.insert(corner).second)
            problems.push_back("stale row " + corner + " at line " + std::to_string(cornerRow->second->line) +
                               ": " + outcome.key + " is met now, so the corner needs its lib");
    }
    return problems;
}

}  // namespace ec::report
