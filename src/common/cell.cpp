#include "common/cell.h"

#include <stdexcept>

namespace justa {

std::vector<std::string> CellInfo::inputs() const {
    std::vector<std::string> names;
    for (auto &pin : pins)
        if (pin.direction == "input")
            names.push_back(pin.name);
    return names;
}

std::vector<std::string> CellInfo::outputs() const {
    std::vector<std::string> names;
    for (auto &pin : pins)
        if (pin.direction == "output")
            names.push_back(pin.name);
    return names;
}

const PinInfo &CellInfo::pin(const std::string &name) const {
    for (auto &pin : pins)
        if (pin.name == name)
            return pin;
    throw std::invalid_argument(this->name + " has no pin " + name);
}

}  // namespace justa
