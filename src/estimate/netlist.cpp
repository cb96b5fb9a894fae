#include "estimate/netlist.h"

#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>

#include "estimate/error.h"

namespace sileak::estimate {

using Json = nlohmann::ordered_json;

namespace {

// non-zero, as binary text or a number
bool attribute_set(const Json& attributes, const char* name) {
    if (!attributes.is_object() || !attributes.contains(name)) return false;
    const Json& v = attributes[name];
    if (v.is_number_integer()) return v.get<long long>() != 0;
    if (v.is_string()) return v.get<std::string>().find_first_not_of('0') != std::string::npos;
    return false;
}

int read_bit(const Json& b, const std::string& where) {
    if (b.is_number_integer()) {
        long long n = b.get<long long>();
        if (n < 0 || n > 0x7fffffff) throw EstimateError(where + ": net number " + std::to_string(n) + " is out of range");
        return static_cast<int>(n);
    }
    if (b.is_string()) {
        const std::string s = b.get<std::string>();
        if (s == "0") return kBitZero;
        if (s == "1") return kBitOne;
        if (s == "x") return kBitX;
        if (s == "z") return kBitZ;
    }
    throw EstimateError(where + ": bit " + b.dump() + " is neither a net number nor \"0\", \"1\", \"x\" or \"z\"");
}

std::vector<int> read_bits(const Json& bits, const std::string& where) {
    if (!bits.is_array()) throw EstimateError(where + ": no list of bits");
    std::vector<int> out;
    for (const auto& b : bits) out.push_back(read_bit(b, where));
    return out;
}

// bit i of a wire is index offset + i, or offset + width - 1 - i for a wire declared upto
std::string bit_name(const std::string& name, const Json& wire, size_t i, size_t width) {
    if (width == 1) return name;
    long long offset = wire.contains("offset") && wire["offset"].is_number_integer() ? wire["offset"].get<long long>() : 0;
    bool upto = wire.contains("upto") && wire["upto"].is_number_integer() && wire["upto"].get<long long>() != 0;
    long long index = upto ? offset + static_cast<long long>(width - 1 - i) : offset + static_cast<long long>(i);
    return name + "[" + std::to_string(index) + "]";
}

const Json& member(const Json& j, const char* key, const std::string& where) {
    if (!j.is_object() || !j.contains(key)) throw EstimateError(where + " has no \"" + key + "\"");
    return j[key];
}

}  // namespace

std::string Netlist::net_name(int bit) const {
    if (bit == kBitZero) return "constant 0";
    if (bit == kBitOne) return "constant 1";
    if (bit == kBitX) return "constant x";
    if (bit == kBitZ) return "constant z";
    auto it = net_names.find(bit);
    return it != net_names.end() ? it->second : "net " + std::to_string(bit);
}

size_t Netlist::input_bit_count() const {
    size_t n = 0;
    for (const auto& p : inputs) n += p.bits.size();
    return n;
}

std::vector<std::string> Netlist::input_bit_names() const {
    std::vector<std::string> v;
    for (const auto& p : inputs) v.insert(v.end(), p.bit_names.begin(), p.bit_names.end());
    return v;
}

std::vector<std::string> Netlist::output_bit_names() const {
    std::vector<std::string> v;
    for (const auto& p : outputs) v.insert(v.end(), p.bit_names.begin(), p.bit_names.end());
    return v;
}

Netlist parse_netlist(const std::string& text, const std::string& source) {
    Json doc;
    try {
        doc = Json::parse(text);
    } catch (const Json::parse_error& e) {
        throw EstimateError(source + ": not a JSON netlist: " + e.what());
    }
    const Json& modules = member(doc, "modules", source);
    if (!modules.is_object() || modules.empty()) throw EstimateError(source + ": \"modules\" holds no module");

    // the top module
    std::vector<std::string> tops, designs;
    for (const auto& [name, m] : modules.items()) {
        if (!m.is_object()) throw EstimateError(source + ": module " + name + " is not a JSON object");
        const Json empty = Json::object();
        const Json& attributes = m.contains("attributes") ? m["attributes"] : empty;
        if (attribute_set(attributes, "top")) tops.push_back(name);
        if (!attribute_set(attributes, "blackbox")) designs.push_back(name);
    }
    Netlist n;
    n.source = source;
    if (tops.size() > 1) throw EstimateError(source + ": modules " + tops[0] + " and " + tops[1] + " are both marked top");
    if (tops.size() == 1) n.top = tops[0];
    else if (designs.size() == 1) n.top = designs[0];
    else if (designs.empty()) throw EstimateError(source + ": every module is a blackbox, so there is no design");
    else throw EstimateError(source + ": no module is marked top, and " + designs[0] + " and " + designs[1] +
                             " are both designs");
    const Json& m = modules[n.top];
    const std::string where = source + ": module " + n.top;

    for (const auto& [name, p] : member(m, "ports", where).items()) {
        const std::string pw = where + ", port " + name;
        const Json& dir = member(p, "direction", pw);
        Port port;
        port.name = name;
        port.bits = read_bits(member(p, "bits", pw), pw);
        for (size_t i = 0; i < port.bits.size(); ++i) port.bit_names.push_back(bit_name(name, p, i, port.bits.size()));
        if (dir == "input") n.inputs.push_back(std::move(port));
        else if (dir == "output") n.outputs.push_back(std::move(port));
        else throw EstimateError(pw + ": direction " + dir.dump() + "; estimate takes input and output ports only");
    }
    for (const auto& port : n.inputs)
        for (size_t i = 0; i < port.bits.size(); ++i)
            if (port.bits[i] < 0)
                throw EstimateError(where + ": input " + port.bit_names[i] + " is tied to " + n.net_name(port.bits[i]));

    if (m.contains("cells")) {
        const Json& cells = m["cells"];
        if (!cells.is_object()) throw EstimateError(where + ": \"cells\" is not a JSON object");
        for (const auto& [name, c] : cells.items()) {
            const std::string cw = where + ", cell " + name;
            Instance inst;
            inst.name = name;
            const Json& type = member(c, "type", cw);
            if (!type.is_string()) throw EstimateError(cw + ": its type is not a string");
            inst.type = type.get<std::string>();
            const Json& conns = member(c, "connections", cw);
            if (!conns.is_object()) throw EstimateError(cw + ": \"connections\" is not a JSON object");
            for (const auto& [pin, bits] : conns.items())
                inst.connections.emplace_back(pin, read_bits(bits, cw + ", pin " + pin));
            n.instances.push_back(std::move(inst));
        }
    }

    // net names, visible ones first
    if (m.contains("netnames") && m["netnames"].is_object())
        for (int pass = 0; pass < 2; ++pass)
            for (const auto& [name, w] : m["netnames"].items()) {
                if (!w.is_object() || !w.contains("bits") || !w["bits"].is_array()) continue;
                bool hidden = w.contains("hide_name") && w["hide_name"].is_number_integer() && w["hide_name"].get<int>() != 0;
                if (hidden != (pass == 1)) continue;
                const Json& bits = w["bits"];
                for (size_t i = 0; i < bits.size(); ++i)
                    if (bits[i].is_number_integer())
                        n.net_names.emplace(bits[i].get<int>(), bit_name(name, w, i, bits.size()));
            }
    return n;
}

Netlist read_netlist(const std::string& path) {
    std::error_code ec;
    if (std::filesystem::is_directory(path, ec)) throw EstimateError(path + ": a folder, not a JSON netlist");
    if (!std::filesystem::exists(path, ec)) throw EstimateError(path + ": no such file");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw EstimateError(path + ": cannot be read");
    std::stringstream ss;
    ss << in.rdbuf();
    if (in.bad()) throw EstimateError(path + ": cannot be read");
    return parse_netlist(ss.str(), path);
}

}  // namespace sileak::estimate
