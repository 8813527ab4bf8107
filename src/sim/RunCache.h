// Results of a deck, kept under a key that hashes everything the run depends
// on: the deck text (which holds the cell's subckt), the .spiceinit, the
// content of the model files and the ngspice version.  An entry is served
// only if its manifest matches the files byte for byte.
#pragma once
#include <functional>
#include <string>
#include <vector>

namespace js {

class RunCache {
public:
  RunCache(std::string dir, std::string modelIdentity)
      : dir_(std::move(dir)), modelIdentity_(std::move(modelIdentity)) {}

  std::string key(const std::string& deckText) const;
  // Directory of a valid entry for the key, or "" (a corrupt entry is
  // removed, and `corrupt` says so).
  std::string lookup(const std::string& key) const;
  std::string lookup(const std::string& key, bool& corrupt) const;
  // Runs the deck (NgspiceRunner) unless a valid entry exists; returns the
  // entry directory.  `hit` tells which happened.
  // `say` receives progress lines: a corrupt entry re-run, and the deck's own
  // JS_PROGRESS lines while ngspice runs.
  std::string runOrReuse(const std::string& deckText, const std::vector<std::string>& outputs,
                         const std::string& label, bool& hit, double& seconds,
                         const std::function<void(const std::string&)>& say = {}) const;
  // Removes <key>.tmp.<pid> folders whose process is gone (a killed run);
  // returns how many.
  size_t removeStaleTemporaries() const;

  // sha256 over the content of every file under the model directory.
  static std::string modelIdentity(const std::string& modelDir);
  static constexpr const char* manifestName = "MANIFEST";

private:
  std::string dir_;
  std::string modelIdentity_;
};

}  // namespace js
