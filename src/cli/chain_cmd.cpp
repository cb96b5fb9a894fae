#include "cli/chain_cmd.h"

#include <iostream>
#include <memory>

#include "chain/ranges.h"
#include "chain/run.h"
#include "char/kit.h"
#include "char/options.h"
#include "spice/netlist.h"

namespace sileak::cli {

void add_chain_command(CLI::App& app, std::function<int()>& run, const std::string& command_line) {
    auto co = std::make_shared<chain::ChainOptions>();
    auto text = std::make_shared<std::array<std::string, 3>>(std::array<std::string, 3>{"1..5", "1..5", ""});
    auto* c = app.add_subcommand("chain", "the fanout effect: driver -> DUT -> load chains against char's isolated value");
    c->add_option("cell", co->cell, "the DUT: a kit cell by short or full name; a family (inv) means its drive 1")->required();
    c->add_option("--fanin-fanout", (*text)[0], "k: the driver's loads, the DUT included, e.g. 1..5, 3 or 1,2,5");
    c->add_option("--fanout", (*text)[1], "m: the DUT's loads on each output, e.g. 1..5, 3 or 1,2,5");
    c->add_option("--temp", (*text)[2], "temperatures in C, comma-separated, each within -40..175")->required();
    c->add_option("--driver", co->driver, "the driver G1 (default: the DUT's cell)");
    c->add_option("--netlist", co->netlist,
                  "folder of <cell>.spice, or one SPICE file holding the subckts (default: the kit's SPICE, plain)");
    c->add_option("--netlist-kind", co->netlist_kind,
                  "plain | extracted (default: extracted for a folder, plain for a file or no --netlist)")
        ->check(CLI::IsMember({"plain", "extracted"}));
    c->add_option("--extract-to", co->extract_to, "extracted: run the extraction step for the cells into this folder");
    c->add_option("--kit", co->kit, "kit");
    c->add_option("--corner", co->corner, "process corner: a section of the kit's model library");
    c->add_option("--vdd", co->vdd, "supply in V, positive");
    c->add_option("-j,--jobs", co->workers, "ngspice workers")->check(CLI::Range(1, 64));
    auto* cache = c->add_option("--cache", co->cache, "result cache folder (default ${XDG_CACHE_HOME:-$HOME/.cache}/sileak)");
    c->add_flag("--no-cache", co->no_cache, "run every deck, read and write no cache")->excludes(cache);
    c->add_option("--json", co->json, "write the results as JSON too");
    c->add_flag("--quiet", co->quiet, "no progress lines and no closing summary on stderr (errors still print)");
    c->callback([co, text, command_line, &run] {
        run = [co, text, command_line] {
            try {
                co->fanin_fanout = chain::parse_counts((*text)[0], "--fanin-fanout");
                co->fanout = chain::parse_counts((*text)[1], "--fanout");
                chr::check_vdd(co->vdd);
                co->temps = chr::parse_temperatures((*text)[2], co->corner, co->vdd);
                co->command_line = command_line;
                return chain::run_chain(*co);
            } catch (const chr::InputError& e) {
                std::cerr << "sileak chain: error: " << e.what() << "\n";
                return 2;
            } catch (const chr::KitError& e) {
                std::cerr << "sileak chain: error: " << e.what() << "\n";
                return 2;
            } catch (const spice::NetlistError& e) {
                std::cerr << "sileak chain: error: " << e.what() << "\n";
                return 2;
            }
        };
    });
}

}  // namespace sileak::cli
