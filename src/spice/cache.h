#pragma once

#include <functional>
#include <optional>
#include <string>

namespace justa {

// $JUSTA_CACHE, else $XDG_CACHE_HOME/justa, else $HOME/.cache/justa, else empty for no cache.
// A variable set to the empty string counts as unset.
std::string cache_folder();
std::string cache_folder(const std::function<const char *(const char *)> &environment);

// XXH3-128 in hex over the deck with the path of every .include and .lib file blanked, the digest of
// every file the deck reaches through them, and the ngspice version line. A missing file throws.
std::string cache_key(const std::string &deck, const std::string &version);

std::string cache_path(const std::string &folder, const std::string &key);  // FOLDER/XX/KEY

// The file that an .include line or a .lib FILE SECTION line names, without its quotes; nothing for
// any other line
std::optional<std::string> included_file(const std::string &line);

// A torn or garbled entry counts as a miss and is reported once on stderr, never thrown
std::optional<std::string> cache_load(const std::string &folder, const std::string &key);
void cache_store(const std::string &folder, const std::string &key, const std::string &log);

}  // namespace justa
