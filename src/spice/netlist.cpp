#include "spice/netlist.h"

#include "common/error.h"
#include "common/files.h"

#include <fmt/format.h>
#include <regex>

namespace justa {

namespace {

struct Card {
    std::string text;
    int line;
};

// Continuation lines joined, comments and blank lines dropped
std::vector<Card> cards_of(const std::string &text, const std::string &path) {
    std::vector<Card> cards;
    int number = 0;
    for (auto &raw : split_lines(text)) {
        ++number;
        std::string line = trim(raw);
        if (line.empty() || line[0] == '*')
            continue;
        auto dollar = line.find(" $");
        if (dollar != std::string::npos)
            line = trim(line.substr(0, dollar));
        if (line[0] == '+') {
            if (cards.empty())
                throw InputError(path, number, "continuation line with nothing to continue");
            cards.back().text += " " + trim(line.substr(1));
            continue;
        }
        cards.push_back({line, number});
    }
    return cards;
}

bool is_fet_model(const std::string &model, Carrier &carrier) {
    static const std::regex fet(R"(sky130_fd_pr__(special_)?([np])fet_\w+)", std::regex::icase);
    std::smatch match;
    if (!std::regex_match(model, match, fet))
        return false;
    carrier = lower(match[2].str()) == "p" ? Carrier::pfet : Carrier::nfet;
    return true;
}

Device read_device(const Card &card, const std::string &path) {
    auto words = split_words(card.text);
    std::vector<std::string> nodes;
    std::string parameters;
    for (size_t i = 1; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos)
            parameters += (parameters.empty() ? "" : " ") + words[i];
        else if (!parameters.empty())
            throw InputError(path, card.line, "node or model after a parameter in " + words[0]);
        else
            nodes.push_back(words[i]);
    }
    if (nodes.size() != 5)
        throw InputError(path, card.line, words[0] + " needs drain, gate, source, bulk and a model");

    Device device;
    device.name = words[0];
    device.drain = nodes[0];
    device.gate = nodes[1];
    device.source = nodes[2];
    device.bulk = nodes[3];
    device.model = nodes[4];
    device.parameters = parameters;
    device.line = card.line;
    if (!is_fet_model(device.model, device.carrier))
        throw InputError(path, card.line, words[0] + " is not a sky130_fd_pr FET (" + device.model + ")");

    static const std::regex size(R"((^|\s)w=\S+)", std::regex::icase);
    static const std::regex length(R"((^|\s)l=\S+)", std::regex::icase);
    if (!std::regex_search(parameters, size))
        throw InputError(path, card.line, words[0] + " has no w=");
    if (!std::regex_search(parameters, length))
        throw InputError(path, card.line, words[0] + " has no l=");
    return device;
}

}  // namespace

std::map<std::string, Subckt> read_netlist_text(const std::string &text, const std::string &path,
                                               const std::string &only) {
    std::map<std::string, Subckt> found;
    bool inside = false;
    bool wanted = false;
    Subckt current;
    for (auto &card : cards_of(text, path)) {
        auto words = split_words(card.text);
        std::string first = lower(words[0]);
        if (first == ".subckt") {
            if (inside)
                throw InputError(path, card.line, ".subckt inside .subckt " + current.name);
            if (words.size() < 3)
                throw InputError(path, card.line, ".subckt needs a name and ports");
            current = Subckt();
            current.name = words[1];
            current.file = path;
            current.line = card.line;
            inside = true;
            wanted = only.empty() || lower(only) == lower(current.name);
            if (!wanted)
                continue;
            for (size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos)
                    throw InputError(path, card.line, "subckt parameters are not read: " + words[i]);
                current.ports.push_back(words[i]);
            }
        } else if (first == ".ends") {
            if (!inside)
                throw InputError(path, card.line, ".ends without .subckt");
            inside = false;
            if (!wanted)
                continue;
            if (current.devices.empty())
                throw InputError(path, card.line, ".subckt " + current.name + " holds no device");
            if (!found.emplace(lower(current.name), current).second)
                throw InputError(path, card.line, ".subckt " + current.name + " is defined twice");
        } else if (!inside || !wanted) {
            continue;
        } else if (first[0] == 'x') {
            current.devices.push_back(read_device(card, path));
        } else {
            throw InputError(path, card.line, "only FET instances are read inside a cell: " + words[0]);
        }
    }
    if (inside)
        throw InputError(path, current.line, ".subckt " + current.name + " has no .ends");
    return found;
}

std::map<std::string, Subckt> read_netlist(const std::string &path) { return read_netlist_text(read_text(path), path, ""); }

Subckt find_subckt(const std::string &path, const std::string &name) {
    auto all = read_netlist_text(read_text(path), path, name);
    auto it = all.find(lower(name));
    if (it == all.end())
        throw InputError(path, "has no .subckt " + name);
    return it->second;
}

std::vector<std::string> subckt_ports(const std::string &path, const std::string &name) {
    for (auto &card : cards_of(read_text(path), path)) {
        auto words = split_words(card.text);
        if (words.size() >= 3 && lower(words[0]) == ".subckt" && lower(words[1]) == lower(name))
            return std::vector<std::string>(words.begin() + 2, words.end());
    }
    throw InputError(path, "has no .subckt " + name);
}

std::string plain_node(const std::string &node) {
    std::string out;
    for (char c : node)
        out += c == '#' ? std::string("_h") : std::string(1, c);
    return out;
}

std::string write_aged(const Subckt &cell, const std::map<std::string, double> &shift_v, const std::string &title) {
    std::string out = "* " + title + "\n.subckt " + cell.name;
    for (auto &port : cell.ports)
        out += " " + port;
    out += "\n";

    for (auto &device : cell.devices) {
        auto it = shift_v.find(device.name);
        if (it == shift_v.end())
            throw std::invalid_argument("no threshold shift for " + cell.name + " " + device.name);
        if (it->second < 0)
            throw std::invalid_argument("negative threshold shift for " + cell.name + " " + device.name);
        std::string gate = "bti_" + device.name;
        out += fmt::format("{} {} {} {} {} {} {}\n", device.name, plain_node(device.drain), gate,
                           plain_node(device.source), plain_node(device.bulk), device.model, device.parameters);
        // Raising |Vth| by dVth: the NFET gate is pulled down, the PFET gate up
        double volts = device.carrier == Carrier::nfet && it->second > 0 ? -it->second : it->second;
        out += fmt::format("V{} {} {} {:.6g}\n", gate, gate, plain_node(device.gate), volts);
    }
    for (auto &[name, volts] : shift_v) {
        bool known = false;
        for (auto &device : cell.devices)
            known = known || device.name == name;
        if (!known)
            throw std::invalid_argument("threshold shift for " + name + ", which " + cell.name + " does not have");
    }
    return out + ".ends\n";
}

std::string flat_node(const std::string &node, const std::map<std::string, std::string> &rename, const std::string &copy) {
    auto found = rename.find(node);
    if (found != rename.end())
        return found->second;
    return (copy.empty() ? "" : copy + "_") + lower(plain_node(node));
}

std::string flat_device(const Device &device, const std::string &copy) {
    return lower(device.name) + (copy.empty() ? "" : "_" + copy);
}

std::string write_flat(const Subckt &cell, const std::map<std::string, std::string> &rename, const std::string &copy) {
    std::string out;
    for (auto &device : cell.devices)
        out += fmt::format("{} {} {} {} {} {} {}\n", flat_device(device, copy), flat_node(device.drain, rename, copy),
                           flat_node(device.gate, rename, copy), flat_node(device.source, rename, copy),
                           flat_node(device.bulk, rename, copy), device.model, device.parameters);
    return out;
}

}  // namespace justa
