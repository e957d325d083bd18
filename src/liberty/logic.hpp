// Liberty functions and statetables in three-valued logic
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/liberty.hpp"

namespace ed::liberty {

enum class Level { Low, High, Unknown };

using Levels = std::map<std::string, Level>;

// Evaluates a Liberty Boolean expression: names, 0 and 1, ! and a trailing ' for not, & and * for
// and, | and + for or, ^ for exclusive or, and parentheses. Not binds tightest, then and, then
// exclusive or, then or. An unknown operand gives Unknown unless the known ones decide.
// Throws LibertyError for a name missing from levels or a garbled expression.
Level evaluate(const std::string& expression, const Levels& levels);

// The names that an expression reads, each once, in order of first use
std::vector<std::string> names_in(const std::string& expression);

// The nodes of a statetable after the inputs move from before to after, with the nodes at their
// present levels. Input entries: L H - R F ~R ~F (R and F are edges from before to after).
// Node entries: L H - (any). Next entries: L H N (no change) X (unknown) - (no change).
// The first row that fits wins; where none fits, every node becomes Unknown.
// Throws LibertyError for a row of the wrong length or an unknown entry.
Levels next_state(const Statetable& table, const Levels& before, const Levels& after, const Levels& nodes);

// The words of a statetable's inputs or nodes, split at white space
std::vector<std::string> words(const std::string& s);

// Checks one row as next_state reads it, against the table's inputs and nodes. Throws LibertyError
// "statetable row "ROW": reason" for a row of the wrong length or an unknown entry.
void check_row(const Statetable& table, const std::string& row);

}  // namespace ed::liberty
