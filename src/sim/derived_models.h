// Device models in the deck (architecture, section 5): the kit's model library section read once as
// ngspice reads it, cut by rule to what a deck's devices reach, and written as one include named by
// its content, which the deck reads from its run folder by that name.
#pragma once
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "sim/models.h"
#include "sim/pool.h"

namespace sileak::sim {

// The line a deck template holds where its device models go; DeviceModels::bind replaces it.
constexpr const char* kModelsMark = "*@@device-models";

// One card as ngspice 45 reads it: '+' lines joined to the card before them with a blank, and comments
// dropped. A line whose first character (after blanks) is '*', '$', ';' or '#' is a comment, and so is a
// blank line; neither ends a card. On a line, ';' and '//' start a comment anywhere, '$' after a blank
// or a tab. Each of these was tried on ngspice 45 (a .param set behind it stayed unset).
struct Card {
    std::string text;
    std::string file;
    int line = 0;
};
// Throws std::runtime_error naming file and line for a '+' line with no card before it.
std::vector<Card> read_cards(const std::string& text, const std::string& file);

// The cards of `section` of a model library, with every .include and nested `.lib FILE SECTION`
// expanded in place, each path relative to the file that names it. Section definitions in an included
// file are left out, as ngspice leaves them. Throws std::runtime_error naming a missing file or section.
std::vector<Card> flatten_section(const std::string& lib_file, const std::string& section);

// A unit of the rule: a subckt block (it defines its name), one .model card (a bin `base.N` defines
// base), one assignment of a .param card, or any other card, which is always kept.
struct Unit {
    enum class Kind { subckt, model, param, other };
    Kind kind = Kind::other;
    std::vector<std::string> names;  // what it defines, lower case: a bin names base.N and base
    size_t first = 0, last = 0;      // its cards: a subckt's from .subckt to its .ends
    std::string text;                // a param unit: ".param NAME = VALUE"; else the cards' text
};
std::vector<Unit> split_units(const std::vector<Card>& cards);

// A device of a deck that the models must define: a subckt call's subckt, or a MOSFET's or diode's model.
struct DeviceUse {
    std::string name;                           // lower case
    char kind = 'x';                            // x, m or d
    std::string where;                          // "X0 in sky130_fd_sc_hd__inv_8"
    std::map<std::string, std::string> params;  // the call's own key=value, keys lower case
};
// The devices a deck calls from outside it: its subckt calls walked down through the deck's own subckts
// (and those of the files it includes by a run file's name), its MOSFETs and diodes whose models it does
// not define. Lines between .control and .endc, the title line and what follows .end are not read. Throws
// std::runtime_error for an .include of a name that is none of `files`.
std::vector<DeviceUse> deck_devices(const std::string& deck, const std::vector<RunFile>& files);

// Whether a binned model card holds a device size: lo <= v < hi, as ngspice 45 bins, widened by a millionth
// of v on both sides because ngspice rounds the size when it substitutes a parameter. So a size at a bound
// keeps the bins on both sides of it, and ngspice picks between them as it would from the whole family.
bool bin_holds(double lo, double hi, double v);

// What the rule kept of one section for one set of devices.
struct Cut {
    std::string text;                // the kept cards, one a line, in their order in the section
    std::vector<std::string> kept;   // one line a kept unit: "subckt NAME (bins K of N)", "model NAME",
                                     // "param NAME", "card TEXT" (the first 60 characters of another card)
};

// The section as flat cards and units, read once a run.
class FlatModels {
public:
    // Throws std::runtime_error as flatten_section does, and for a section that draws at random: one whose
    // last MC_MM_SWITCH or MC_PR_SWITCH assignment is not 0 (the kit's *_mm sections and mc; DR28), whose
    // values change from run to run under `.lib` too, so no cut of it can be shown equal and a cache entry
    // would freeze one draw.
    // `shown_lib` names the library in messages ($PDK_ROOT/...); empty: lib_file.
    FlatModels(const std::string& lib_file, const std::string& section, const std::string& shown_lib = "");
    const std::string& section() const { return section_; }
    const std::vector<Card>& cards() const { return cards_; }
    const std::vector<Unit>& units() const { return units_; }
    double scale() const { return scale_; }  // the last .option scale of the section, 1 when none
    // Every card, joined and without comments, one a line: the whole section flattened.
    std::string flat_text() const;
    // The units that define a name reachable from `devices` (through the names each kept unit's text
    // uses), every other card, and inside a subckt that the devices call directly (and no kept unit
    // calls) only the bins of its own model families that hold some call's length and width: L = l x
    // scale, W = w / nf x scale (ngspice 45 with sileak's ngbehavior=hsa bins by the width of one finger),
    // l, w and nf evaluated from the MOSFET line inside the subckt with the call's parameters, and the call's
    // own l, w and nf as well (ngspice 45 also drops the bins that do not hold those). A family whose sizes
    // cannot be evaluated keeps every bin. Throws std::runtime_error naming each device of `devices` that no
    // unit defines.
    Cut cut(const std::vector<DeviceUse>& devices) const;

private:
    std::string section_, lib_;
    std::vector<Card> cards_;
    std::vector<Unit> units_;
    std::map<std::string, std::vector<size_t>> defines_;  // name -> units defining it
    std::map<std::string, std::string> globals_;           // param name -> its last value text
    double scale_ = 1;
};

// The derived include of one deck.
struct DerivedFile {
    std::string name;     // models-<24 hex>.spice: no folder
    std::string path;     // where it lies: the models folder
    std::string sha256;   // of its text, as the deck header names it
    std::shared_ptr<const std::string> text;
    bool written = false; // false when the file of that name already held this text
};

// The derived includes of one run: one kit model library and section, files written into `folder` (the
// cache's models folder, or the run root under --no-cache).
class DeviceModels {
public:
    // `shown_lib` is the library as headers name it ($PDK_ROOT/...). Throws as FlatModels does. The folder
    // may be given later (set_folder), once the run has one; nothing is made before derive writes.
    DeviceModels(const ModelTree& tree, std::string shown_lib, std::string folder = "");
    void set_folder(std::string folder) { folder_ = std::move(folder); }
    const ModelTree& tree() const { return tree_; }
    const FlatModels& flat() const { return flat_; }
    // The derived include for these devices. Its name comes from the rule, the section, the include tree's
    // SHA-256 and the devices; its header holds the tree's SHA-256 and the device set. It is written by
    // rename unless the file of that name holds this very text already, so a file whose header names
    // another tree is written again (the kit's files carry no useful times; DR29).
    DerivedFile derive(const std::vector<DeviceUse>& devices) const;
    // Puts the derived include into the job: the deck's kModelsMark line becomes a header line naming the
    // file and its SHA-256 and an `.include` of the file's bare name, and the file joins the job's run files
    // with its path and SHA-256, so the pool reads it and checks it again before each run. Throws
    // std::runtime_error when the deck holds no mark, does not name the tree's SHA-256, or calls a device
    // that no unit defines: all before any simulation.
    void bind(Job& job) const;
    // bind's refusals alone, with nothing written: for a command that refuses before it makes any folder.
    void check(const Job& job) const;

private:
    ModelTree tree_;
    std::string shown_lib_, folder_;
    FlatModels flat_;
};

}  // namespace sileak::sim
