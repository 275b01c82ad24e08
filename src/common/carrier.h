#pragma once

namespace justa {

enum class Carrier { nfet, pfet };

}  // namespace justa
