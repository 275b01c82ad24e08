#pragma once

#include "common/carrier.h"

#include <map>
#include <string>
#include <vector>

namespace justa {

struct Device {
    std::string name;
    std::string drain, gate, source, bulk;
    std::string model;
    std::string parameters;
    Carrier carrier = Carrier::nfet;
    int line = 0;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::string file;
    int line = 0;
};

// Every .subckt of a flat cell netlist, keyed by lower-case name
std::map<std::string, Subckt> read_netlist(const std::string &path);
// With only set, just that cell's devices are read; the rest is checked for structure
std::map<std::string, Subckt> read_netlist_text(const std::string &text, const std::string &path,
                                               const std::string &only);

Subckt find_subckt(const std::string &path, const std::string &name);

// Port order alone, from any netlist that holds the cell (aged ones too)
std::vector<std::string> subckt_ports(const std::string &path, const std::string &name);

// Kit names such as a_27_47# are not legal in ngspice expressions
std::string plain_node(const std::string &node);

// Gate-series sources: an NFET gate sits at pin - dVth and a PFET gate at pin + dVth.
// Age zero goes through here too, with every source at 0 V.
std::string write_aged(const Subckt &cell, const std::map<std::string, double> &shift_v, const std::string &title);

// The devices at top level, for stress decks. Ports go to the nodes that rename gives them; every
// other node is named COPY_node and every device device_COPY, or plainly where copy is empty.
std::string write_flat(const Subckt &cell, const std::map<std::string, std::string> &rename, const std::string &copy);
std::string flat_node(const std::string &node, const std::map<std::string, std::string> &rename, const std::string &copy);
std::string flat_device(const Device &device, const std::string &copy);

}  // namespace justa
