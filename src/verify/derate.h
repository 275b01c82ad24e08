#pragma once

#include "liberty/parser.h"

#include <string>
#include <vector>

namespace justa {

// THE DERATE SDC
// An aged corner's set_timing_derate, read with the fresh library of the same temperature and supply.
// OpenSTA applies -rise and -fall by the edge at an arc's input pin, so a class is one cell and one
// input edge, and its factors are taken over every delay table that the edge drives in the cell.

// A file's top group, which must be its library
const LibGroup &library_of(const LibGroup &file, const std::string &where);

// The delay tables ("cell_rise", "cell_fall") that an edge at the related pin drives in one timing group:
// the same edge for positive_unate, the other for negative_unate, both for non_unate, and both for the
// clock edge of a rising_edge or falling_edge group. A group that is not a delay arc fails.
std::vector<std::string> driven_tables(const std::string &timing_type, const std::string &timing_sense, bool input_rise,
                                       const std::string &where);

struct DerateEntry {
    std::string arc;  // "A to Y cell_fall"
    double slew_ns = 0, load_pf = 0;
    double fresh_ns = 0, aged_ns = 0;
    std::string corner;  // the aged library's corner
};

struct DerateFactor {
    double ratio = 0;  // aged over fresh delay, unrounded
    DerateEntry at;
};

struct DerateClass {
    std::string cell;
    bool rise = false;  // the input edge
    DerateFactor late, early;
    size_t compared = 0;        // entries divided
    size_t not_positive = 0;    // entries whose fresh delay is zero or negative
    size_t opposite_sign = 0;   // entries whose aged delay is zero or negative where the fresh one is positive
};

// The entries of one class up to the stated slew: every slew point at or below it and, where the stated
// slew lies between two points, the point above, because OpenSTA interpolates between them
bool within_stated_slew(const std::vector<double> &slews, size_t index, double stated_ns);

// Largest and least ratio over the entries whose fresh delay is positive; an entry of opposite sign is
// counted and never divided. A tie keeps the entry given first. No entry to divide fails.
DerateClass derate_class(const std::string &cell, bool rise, const std::vector<DerateEntry> &entries, const std::string &where);

// Every class of every cell of the fresh library, whose cells, groups and grids the aged library must match
std::vector<DerateClass> derate_classes(const LibGroup &fresh, const LibGroup &aged, const std::string &aged_corner,
                                        double stated_ns, const std::string &where);

// One set of classes per aged library, all with the same classes in the same order: each class takes the
// largest late and the least early factor over the sets, a tie going to the set given first
std::vector<DerateClass> worst_classes(const std::vector<std::vector<DerateClass>> &sets, const std::string &where);

// Late factors rounded up and early ones down to 1e-4, so that rounding never turns a factor optimistic
double late_written(double ratio);
double early_written(double ratio);

std::string derate_sdc(const std::vector<DerateClass> &classes, const std::string &fresh_library, double stated_ns,
                       const std::string &title);

}  // namespace justa
