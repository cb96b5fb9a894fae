#pragma once
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "sim/models.h"
#include "sim/pool.h"

namespace sileak::sim {

// replaced by DeviceModels::bind
constexpr const char* kModelsMark = "*@@device-models";

// one card, '+' lines joined
struct Card {
    std::string text;
    std::string file;
    int line = 0;
};
std::vector<Card> read_cards(const std::string& text, const std::string& file);

std::vector<Card> flatten_section(const std::string& lib_file, const std::string& section);

// unit of the cut
struct Unit {
    enum class Kind { subckt, model, param, other };
    Kind kind = Kind::other;
    std::vector<std::string> names;
    size_t first = 0, last = 0;
    std::string text;
};
std::vector<Unit> split_units(const std::vector<Card>& cards);

// device the models must define
struct DeviceUse {
    std::string name;
    char kind = 'x';  // x, m or d
    std::string where;
    std::map<std::string, std::string> params;
};
// devices from outside the deck
std::vector<DeviceUse> deck_devices(const std::string& deck, const std::vector<RunFile>& files);

bool bin_holds(double lo, double hi, double v);

struct Cut {
    std::string text;
    std::vector<std::string> kept;  // "subckt NAME (bins K of N)", "model NAME", "param NAME", "card TEXT"
};

// section flattened once a run
class FlatModels {
public:
    FlatModels(const std::string& lib_file, const std::string& section, const std::string& shown_lib = "");
    const std::string& section() const { return section_; }
    const std::vector<Card>& cards() const { return cards_; }
    const std::vector<Unit>& units() const { return units_; }
    double scale() const { return scale_; }
    std::string flat_text() const;
    // the devices' units and bins
    Cut cut(const std::vector<DeviceUse>& devices) const;

private:
    std::string section_, lib_;
    std::vector<Card> cards_;
    std::vector<Unit> units_;
    std::map<std::string, std::vector<size_t>> defines_;
    std::map<std::string, std::string> globals_;
    double scale_ = 1;
};

// derived include of one deck
struct DerivedFile {
    std::string name;  // models-<24 hex>.spice
    std::string path;
    std::string sha256;
    std::shared_ptr<const std::string> text;
    bool written = false;
};

// derived includes of one run
class DeviceModels {
public:
    DeviceModels(const ModelTree& tree, std::string shown_lib, std::string folder = "");
    void set_folder(std::string folder) { folder_ = std::move(folder); }
    const ModelTree& tree() const { return tree_; }
    const FlatModels& flat() const { return flat_; }
    DerivedFile derive(const std::vector<DeviceUse>& devices) const;
    // mark replaced by an .include
    void bind(Job& job) const;
    // bind's refusals, nothing written
    void check(const Job& job) const;

private:
    ModelTree tree_;
    std::string shown_lib_, folder_;
    FlatModels flat_;
};

}  // namespace sileak::sim
