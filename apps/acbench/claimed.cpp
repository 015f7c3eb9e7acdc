#include "claimed.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <sstream>

namespace arrivalcalc::bench {

std::string ArcEdge::pending_key() const
{
    return "bench:arc:" + corner + "/" + driver + "/" + related_pin + "/" + timing_sense + "/" + edge;
}

std::string ArcEdge::label() const
{
    return corner + " " + driver + " " + related_pin + " " + timing_sense + " " + edge;
}

bool same_arc_edge(const ArcEdge& first, const ArcEdge& second)
{
    return first.corner == second.corner && first.driver == second.driver &&
           first.related_pin == second.related_pin && first.timing_sense == second.timing_sense &&
           first.edge == second.edge;
}

std::vector<ArcEdge> parse_claimed(const std::string& text, const std::string& label)
{
    std::vector<ArcEdge> claimed;
    std::istringstream lines(text);
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        std::size_t hash = line.find('#');
        std::vector<std::string> words = split_words(hash == std::string::npos ? line : line.substr(0, hash));
        if (words.empty())
            continue;

        if (words.size() != 5)
            fail_at(label, number, "expected corner driver related_pin timing_sense edge, got: " + line);
        ArcEdge arc{words[0], words[1], words[2], words[3], words[4], number};
        if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate" &&
            arc.timing_sense != "non_unate")
            fail_at(label, number, "timing sense " + arc.timing_sense +
                                       " is not positive_unate, negative_unate or non_unate");
        if (arc.edge != "rise" && arc.edge != "fall")
            fail_at(label, number, "edge " + arc.edge + " is neither rise nor fall");
        for (const ArcEdge& earlier : claimed) {
            if (same_arc_edge(earlier, arc))
                fail_at(label, number, arc.label() + " is claimed twice");
        }
        claimed.push_back(arc);
    }
    return claimed;
}

std::vector<ArcEdge> read_claimed(const std::string& path)
{
    return parse_claimed(read_file_text(path), path);
}

void check_claims(const std::vector<ArcEdge>& every, const std::vector<ArcEdge>& claimed,
                  const std::vector<PendingRow>& pending, const std::string& corner, const std::string& label)
{
    auto listed = [&](const ArcEdge& arc) -> const PendingRow* {
        for (const PendingRow& row : pending) {
            if (row.key == arc.pending_key())
                return &row;
        }
        return nullptr;
    };
    auto is_claimed = [&](const ArcEdge& arc) {
        return std::any_of(claimed.begin(), claimed.end(),
                           [&](const ArcEdge& entry) { return same_arc_edge(entry, arc); });
    };

    std::string problems;
    for (const ArcEdge& arc : every) {
        bool on_list = listed(arc) != nullptr;
        if (is_claimed(arc) && on_list)
            problems += "\n" + arc.label() + " is claimed and also pending as " + arc.pending_key();
        if (!is_claimed(arc) && !on_list)
            problems += "\n" + arc.label() + " is neither claimed nor pending as " + arc.pending_key();
    }
    for (const ArcEdge& arc : claimed) {
        if (arc.corner != corner)
            continue;
        bool known = std::any_of(every.begin(), every.end(), [&](const ArcEdge& entry) { return same_arc_edge(entry, arc); });
        if (!known)
            problems += "\n" + label + ":" + std::to_string(arc.line) + ": " + arc.label() +
                        " is no arc of the bench's drivers";
    }
    if (!problems.empty())
        throw Error(label + ": the claimed arcs disagree with the bench" + problems);
}

}  // namespace arrivalcalc::bench
