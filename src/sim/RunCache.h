// Results of a deck, kept under a key that hashes everything the run depends
// on: the deck text (which holds the cell's subckt), the .spiceinit, the
// content of the model files and the ngspice version.  An entry is served
// only if its manifest matches the files byte for byte.
#pragma once
#include <string>
#include <vector>

namespace js {

class RunCache {
public:
  RunCache(std::string dir, std::string modelIdentity)
      : dir_(std::move(dir)), modelIdentity_(std::move(modelIdentity)) {}

  std::string key(const std::string& deckText) const;
  // Directory of a valid entry for the key, or "" (a corrupt entry is removed).
  std::string lookup(const std::string& key) const;
  // Runs the deck (NgspiceRunner) unless a valid entry exists; returns the
  // entry directory.  `hit` tells which happened.
  std::string runOrReuse(const std::string& deckText, const std::vector<std::string>& outputs,
                         const std::string& label, bool& hit, double& seconds) const;

  // sha256 over the content of every file under the model directory.
  static std::string modelIdentity(const std::string& modelDir);
  static constexpr const char* manifestName = "MANIFEST";

private:
  std::string dir_;
  std::string modelIdentity_;
};

}  // namespace js
