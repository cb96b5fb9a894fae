#include "estimate/evaluate.h"

#include <algorithm>
#include <map>

#include "estimate/error.h"

namespace sileak::estimate {

namespace {

std::string instance_text(const Netlist& n, size_t i) {
    return "instance " + n.instances[i].name + " (" + n.instances[i].type + ")";
}

std::string list_instances(const Netlist& n, const std::vector<size_t>& v) {
    std::string s;
    for (size_t i : v) s += (s.empty() ? "" : ", ") + n.instances[i].name;
    return s;
}

std::string driver_text(const Circuit& c, const Driver& d) {
    if (d.instance < 0) return "input " + c.netlist->input_bit_names()[d.output];
    const auto& node = c.nodes[static_cast<size_t>(d.instance)];
    return c.netlist->instances[static_cast<size_t>(d.instance)].name + " (" + node.model->name + ", " +
           node.model->outputs[d.output] + ")";
}

// one loop, walked backwards
std::vector<size_t> find_loop(const Circuit& c, const std::vector<bool>& left) {
    size_t at = static_cast<size_t>(std::find(left.begin(), left.end(), true) - left.begin());
    std::vector<size_t> path;
    std::vector<int> seen(left.size(), -1);
    while (seen[at] < 0) {
        seen[at] = static_cast<int>(path.size());
        path.push_back(at);
        size_t next = at;
        for (int s : c.nodes[at].inputs) {
            if (s < 0) continue;
            for (const Driver& d : c.drivers[static_cast<size_t>(s)])
                if (d.instance >= 0 && left[static_cast<size_t>(d.instance)]) {
                    next = static_cast<size_t>(d.instance);
                    break;
                }
            if (next != at) break;
        }
        at = next;
    }
    std::vector<size_t> loop(path.begin() + seen[at], path.end());
    std::reverse(loop.begin(), loop.end());
    return loop;
}

}  // namespace

std::string Circuit::net_name(int signal) const {
    if (signal == kBitZero || signal == kBitOne) return netlist->net_name(signal);
    return netlist->net_name(nets[static_cast<size_t>(signal)]);
}

Circuit prepare(const Netlist& netlist, const CellSet& cells) {
    Circuit c;
    c.netlist = &netlist;
    c.cells = &cells;
    std::map<int, int> index;
    auto net_of = [&](int bit) {
        auto it = index.find(bit);
        if (it != index.end()) return it->second;
        const int k = static_cast<int>(c.nets.size());
        index.emplace(bit, k);
        c.nets.push_back(bit);
        c.drivers.emplace_back();
        return k;
    };

    // primary inputs drive their nets
    const auto input_names = netlist.input_bit_names();
    for (const auto& port : netlist.inputs)
        for (int bit : port.bits) {
            const int k = net_of(bit);
            c.drivers[static_cast<size_t>(k)].push_back({-1, c.input_nets.size()});
            c.input_nets.push_back(k);
        }

    // each instance's pins
    for (size_t i = 0; i < netlist.instances.size(); ++i) {
        const Instance& inst = netlist.instances[i];
        Node node;
        node.model = &cells.cells.at(inst.type);
        const CellModel& m = *node.model;
        node.inputs.assign(m.inputs.size(), kBitX);
        node.outputs.assign(m.outputs.size(), -1);
        std::vector<bool> connected(m.inputs.size(), false);
        for (const auto& [pin, bits] : inst.connections) {
            auto in = std::find(m.inputs.begin(), m.inputs.end(), pin);
            auto out = std::find(m.outputs.begin(), m.outputs.end(), pin);
            if (in == m.inputs.end() && out == m.outputs.end())
                throw EstimateError(instance_text(netlist, i) + ": " + pin + " is no pin of the cell");
            if (bits.size() != 1)
                throw EstimateError(instance_text(netlist, i) + ": pin " + pin + " has " + std::to_string(bits.size()) +
                                    " bits, not one");
            const int bit = bits[0];
            if (in != m.inputs.end()) {
                const size_t k = static_cast<size_t>(in - m.inputs.begin());
                connected[k] = true;
                if (bit == kBitX || bit == kBitZ)
                    throw EstimateError(instance_text(netlist, i) + ": input " + pin + " is undriven (tied to " +
                                        netlist.net_name(bit) + ")");
                node.inputs[k] = bit < 0 ? bit : net_of(bit);
            } else {
                const size_t k = static_cast<size_t>(out - m.outputs.begin());
                if (bit < 0)
                    throw EstimateError(instance_text(netlist, i) + ": output " + pin + " is tied to " + netlist.net_name(bit));
                node.outputs[k] = net_of(bit);
                c.drivers[static_cast<size_t>(node.outputs[k])].push_back({static_cast<int>(i), k});
            }
        }
        for (size_t k = 0; k < m.inputs.size(); ++k)
            if (!connected[k])
                throw EstimateError(instance_text(netlist, i) + ": input " + m.inputs[k] + " is not connected (undriven)");
        c.nodes.push_back(std::move(node));
    }

    // undriven and doubly driven nets
    c.single.assign(c.nets.size(), false);
    for (size_t n = 0; n < c.nets.size(); ++n) {
        std::vector<const Driver*> always;
        for (const Driver& d : c.drivers[n])
            if (d.instance < 0 || static_cast<int>(d.output) != c.nodes[static_cast<size_t>(d.instance)].model->three_state_output)
                always.push_back(&d);
        if (always.size() > 1)
            throw EstimateError("net " + c.net_name(static_cast<int>(n)) + " has two drivers, " + driver_text(c, *always[0]) +
                                " and " + driver_text(c, *always[1]));
        c.single[n] = always.size() == 1 && c.drivers[n].size() == 1;
    }
    for (size_t i = 0; i < c.nodes.size(); ++i)
        for (size_t k = 0; k < c.nodes[i].inputs.size(); ++k) {
            const int s = c.nodes[i].inputs[k];
            if (s >= 0 && c.drivers[static_cast<size_t>(s)].empty())
                throw EstimateError("net " + c.net_name(s) + " is undriven; it feeds input " + c.nodes[i].model->inputs[k] +
                                    " of " + instance_text(netlist, i));
        }
    const auto output_names = netlist.output_bit_names();
    for (const auto& port : netlist.outputs)
        for (int bit : port.bits) {
            const std::string& name = output_names[c.output_signals.size()];
            if (bit == kBitX || bit == kBitZ) throw EstimateError("output " + name + " is undriven (tied to " + netlist.net_name(bit) + ")");
            if (bit < 0) {
                c.output_signals.push_back(bit);
                continue;
            }
            auto it = index.find(bit);
            if (it == index.end() || c.drivers[static_cast<size_t>(it->second)].empty())
                throw EstimateError("output " + name + " is undriven: nothing drives net " + netlist.net_name(bit));
            c.output_signals.push_back(it->second);
        }

    // topological order
    const size_t count = c.nodes.size();
    std::vector<std::vector<size_t>> loads(count);
    std::vector<size_t> waiting(count, 0);
    for (size_t i = 0; i < count; ++i)
        for (int s : c.nodes[i].inputs) {
            if (s < 0) continue;
            for (const Driver& d : c.drivers[static_cast<size_t>(s)])
                if (d.instance >= 0) {
                    loads[static_cast<size_t>(d.instance)].push_back(i);
                    ++waiting[i];
                }
        }
    std::vector<size_t> ready;
    for (size_t i = count; i-- > 0;)
        if (waiting[i] == 0) ready.push_back(i);
    while (!ready.empty()) {
        const size_t i = ready.back();
        ready.pop_back();
        c.order.push_back(i);
        for (size_t j : loads[i])
            if (--waiting[j] == 0) ready.push_back(j);
    }
    if (c.order.size() != count) {
        std::vector<bool> left(count, true);
        for (size_t i : c.order) left[i] = false;
        auto loop = find_loop(c, left);
        loop.push_back(loop.front());
        std::string path;
        for (size_t i : loop) path += (path.empty() ? "" : " -> ") + netlist.instances[i].name;
        throw EstimateError("combinational loop through " + std::to_string(loop.size() - 1) + " instances: " + path);
    }
    return c;
}

void check_vector(const Circuit& circuit, const std::string& vector, const std::string& from) {
    const std::string what = "vector '" + vector + "'" + (from.empty() ? "" : " (" + from + ")");
    for (size_t i = 0; i < vector.size(); ++i)
        if (vector[i] != '0' && vector[i] != '1') {
            const unsigned char b = static_cast<unsigned char>(vector[i]);
            const std::string shown = b >= 0x20 && b < 0x7f ? std::string("'") + vector[i] + "'" : "byte " + std::to_string(b);
            throw EstimateError(what + " has " + shown + " at bit " + std::to_string(i + 1) + "; a vector holds only 0 and 1");
        }
    const size_t want = circuit.input_nets.size();
    if (vector.size() != want) {
        std::string names;
        for (const auto& n : circuit.netlist->input_bit_names()) names += " " + n;
        throw EstimateError(what + " has " + std::to_string(vector.size()) + " bits, but the design has " +
                            std::to_string(want) + " inputs:" + names);
    }
}

Evaluation evaluate(const Circuit& c, const std::string& vector) {
    check_vector(c, vector, "");
    const Netlist& n = *c.netlist;
    Evaluation e;
    e.vector = vector;
    e.nets.assign(c.nets.size(), -1);
    e.instances.resize(c.nodes.size());
    for (size_t b = 0; b < c.input_nets.size(); ++b)
        if (c.single[static_cast<size_t>(c.input_nets[b])]) e.nets[static_cast<size_t>(c.input_nets[b])] = vector[b] == '1';

    // nets of several or three-state drivers
    auto resolve = [&](size_t net) -> signed char {
        if (e.nets[net] >= 0) return e.nets[net];
        const Driver* on = nullptr;
        for (const Driver& d : c.drivers[net]) {
            bool enabled = true;
            bool value = false;
            if (d.instance < 0) {
                value = vector[d.output] == '1';
            } else {
                const size_t i = static_cast<size_t>(d.instance);
                const CellRow& r = c.nodes[i].model->rows[e.instances[i].row];
                enabled = r.enabled >> d.output & 1u;
                value = r.values >> d.output & 1u;
            }
            if (!enabled) continue;
            if (on)
                throw EstimateError("vector " + vector + ": net " + c.net_name(static_cast<int>(net)) +
                                    " has two enabled drivers, " + driver_text(c, *on) + " and " + driver_text(c, d));
            on = &d;
            e.nets[net] = value;
        }
        if (!on) {
            std::string all;
            for (const Driver& d : c.drivers[net]) all += (all.empty() ? "" : ", ") + driver_text(c, d);
            throw EstimateError("vector " + vector + ": net " + c.net_name(static_cast<int>(net)) +
                                " floats: every driver is disabled (" + all + ")");
        }
        return e.nets[net];
    };
    auto value_of = [&](int s) -> bool {
        if (s == kBitZero) return false;
        if (s == kBitOne) return true;
        return resolve(static_cast<size_t>(s)) == 1;
    };

    for (size_t i : c.order) {
        const Node& node = c.nodes[i];
        size_t row = 0;
        for (size_t k = 0; k < node.inputs.size(); ++k)
            if (value_of(node.inputs[k])) row |= size_t{1} << k;
        e.instances[i].row = row;
        const CellRow& r = node.model->rows[row];
        if (r.state < 0)
            throw EstimateError("vector " + vector + ": " + instance_text(n, i) + " in state " +
                                node.model->describe_row(row) + ": " + r.error);
        e.instances[i].state = r.state;
        for (size_t k = 0; k < node.outputs.size(); ++k) {
            const int s = node.outputs[k];
            if (s >= 0 && c.single[static_cast<size_t>(s)]) e.nets[static_cast<size_t>(s)] = r.values >> k & 1u;
        }
    }

    // settled nets and holder levels
    for (size_t net = 0; net < c.nets.size(); ++net)
        if (!c.drivers[net].empty()) resolve(net);
    for (size_t i = 0; i < c.nodes.size(); ++i) {
        const Node& node = c.nodes[i];
        const CellModel& m = *node.model;
        InstanceState& st = e.instances[i];
        const CellState& state = m.states[static_cast<size_t>(st.state)];
        const int z = m.three_state_output;
        if (z >= 0 && !(m.rows[st.row].enabled >> z & 1u)) {
            const int net = node.outputs[static_cast<size_t>(z)];
            if (net < 0)
                throw EstimateError("vector " + vector + ": " + instance_text(n, i) + " is disabled and its output " +
                                    m.outputs[static_cast<size_t>(z)] + " drives no net, so it floats");
            st.held_at = e.nets[static_cast<size_t>(net)];
            st.power_w = state.held_w[st.held_at];
        } else {
            st.power_w = state.value_w;
        }
        e.total_w += st.power_w;
    }
    for (int s : c.output_signals) e.outputs += value_of(s) ? '1' : '0';
    return e;
}

}  // namespace sileak::estimate
