#pragma once

#include <string>
#include <vector>

namespace justa {

// CPU-s of one ngspice run, from the rusage lines that its deck prints. An arc deck marks its CPU at the
// end of loading, at the end of its probe and at its end. ngspice clears its analysis times at every
// reset, so a deck that resets for each point prints them after each, and one that does not prints
// them once at the end. Any other deck marks only its end.
struct DeckProfile {
    bool arc = false;
    double load_s = 0, probe_s = 0;
    double operating_s = 0, transient_s = 0, control_s = 0;  // of the swept points
    double total_s = 0;
    size_t edges = 0;  // justa edge records
};

DeckProfile profile_of_log(const std::string &log, const std::string &where);

struct Profile {
    size_t arc_decks = 0, other_decks = 0, edges = 0;
    double load_s = 0, probe_s = 0, operating_s = 0, transient_s = 0, control_s = 0, other_s = 0;
    double total_s() const { return load_s + probe_s + operating_s + transient_s + control_s + other_s; }
    double fixed_s() const { return load_s + probe_s; }  // before the first point of each deck
};

// Every ngspice log under the folders; a folder with no log fails
Profile profile_of_folders(const std::vector<std::string> &folders);

std::string profile_text(const std::string &label, const Profile &profile);

}  // namespace justa
