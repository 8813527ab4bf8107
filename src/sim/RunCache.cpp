#include "sim/RunCache.h"

#include <dirent.h>
#include <fcntl.h>
#include <sys/file.h>
#include <sys/stat.h>
#include <signal.h>
#include <unistd.h>

#include <cerrno>
#include <algorithm>
#include <cstdlib>

#include "sim/NgspiceRunner.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/Sha256.h"
#include "util/TemplateText.h"

namespace js {

namespace {

void listFiles(const std::string& dir, const std::string& rel, std::vector<std::string>& out) {
  DIR* d = ::opendir(dir.c_str());
  if (!d) throw FlowError(704, dir, "cannot read model directory");
  while (dirent* e = ::readdir(d)) {
    std::string name = e->d_name;
    if (name == "." || name == "..") continue;
    std::string path = dir + "/" + name;
    struct stat st;
    if (::stat(path.c_str(), &st) != 0) continue;
    if (S_ISDIR(st.st_mode)) listFiles(path, rel + name + "/", out);
    else out.push_back(rel + name);
  }
  ::closedir(d);
}

void removeTree(const std::string& path) {
  std::string cmd = "rm -rf '" + path + "'";
  if (std::system(cmd.c_str()) != 0) throw FlowError(705, path, "cannot remove cache entry");
}

std::string manifestFor(const std::string& dir, const std::string& key,
                        const std::vector<std::string>& files) {
  std::string text = "key " + key + "\n";
  for (const auto& f : files) {
    std::string content;
    if (!readFile(dir + "/" + f, content)) return "";
    text += "file " + f + " " + std::to_string(content.size()) + " " + Sha256::hex(content) + "\n";
  }
  return text + "end\n";
}

// Held while one process (or thread) runs a deck: another asking for the
// same key waits and then finds the entry, instead of simulating it again
// (parallel tests and make -j often ask for the same decks).
class KeyLock {
public:
  explicit KeyLock(const std::string& path) : fd_(::open(path.c_str(), O_CREAT | O_RDWR, 0644)) {
    if (fd_ >= 0) ::flock(fd_, LOCK_EX);
  }
  ~KeyLock() {
    if (fd_ >= 0) ::close(fd_);   // releases the lock
  }
  KeyLock(const KeyLock&) = delete;
  KeyLock& operator=(const KeyLock&) = delete;

private:
  int fd_;
};

}  // namespace

std::string RunCache::modelIdentity(const std::string& modelDir) {
  std::vector<std::string> files;
  listFiles(modelDir, "", files);
  std::sort(files.begin(), files.end());
  Sha256 h;
  for (const auto& f : files) {
    std::string content;
    if (!readFile(modelDir + "/" + f, content)) throw FlowError(709, modelDir + "/" + f, "cannot read model file");
    h.update(f + "\n" + std::to_string(content.size()) + "\n");
    h.update(content);
  }
  return h.hexDigest();
}

std::string RunCache::key(const std::string& deckText) const {
  Sha256 h;
  h.update("deck\n" + deckText + "\nspiceinit\n" + TemplateText::load("spiceinit").text() +
           "\nmodels " + modelIdentity_ + "\nsimulator " + NgspiceRunner::version() + "\n");
  return h.hexDigest();
}

std::string RunCache::lookup(const std::string& key) const {
  bool corrupt = false;
  return lookup(key, corrupt);
}

std::string RunCache::lookup(const std::string& key, bool& corrupt) const {
  corrupt = false;
  std::string dir = dir_ + "/" + key;
  std::string manifest;
  if (!readFile(dir + "/" + manifestName, manifest)) {
    if (fileExists(dir)) {  // partial entry: no manifest
      removeTree(dir);
      corrupt = true;
    }
    return "";
  }
  std::vector<std::string> files;
  for (const auto& line : split(manifest, '\n')) {
    auto w = splitWhitespace(line);
    if (w.size() == 4 && w[0] == "file") files.push_back(w[1]);
  }
  if (manifest.rfind("key " + key + "\n", 0) != 0 || manifestFor(dir, key, files) != manifest) {
    removeTree(dir);
    corrupt = true;
    return "";
  }
  return dir;
}

std::string RunCache::runOrReuse(const std::string& deckText,
                                 const std::vector<std::string>& outputs, const std::string& label,
                                 bool& hit, double& seconds,
                                 const std::function<void(const std::string&)>& say) const {
  makeDirs(dir_);
  removeStaleTemporaries();
  std::string k = key(deckText);
  bool corrupt = false;
  std::string found = lookup(k, corrupt);
  if (corrupt && say) say("cache entry " + dir_ + "/" + k + " corrupt, re-running");
  if (!found.empty()) {
    hit = true;
    seconds = 0.0;
    return found;
  }
  KeyLock lock(dir_ + "/" + k + ".lock");
  found = lookup(k);
  if (!found.empty()) {
    hit = true;
    seconds = 0.0;
    return found;
  }
  hit = false;
  std::string tmp = dir_ + "/" + k + ".tmp." + std::to_string(::getpid());
  if (fileExists(tmp)) removeTree(tmp);
  // A failed run stays in the .tmp folder for inspection, never under the key.
  RunOutcome out = NgspiceRunner::run(deckText, tmp, label, say);
  seconds = out.seconds;
  std::vector<std::string> files = {"deck.sp"};
  for (const auto& o : outputs) {
    if (!fileExists(tmp + "/" + o))
      throw FlowError(710, label, "ngspice wrote no " + o + " in " + tmp);
    files.push_back(o);
  }
  std::string manifest = manifestFor(tmp, k, files);
  writeFileAtomic(tmp + "/" + manifestName, manifest);
  std::string dir = dir_ + "/" + k;
  if (!lookup(k).empty()) {
    // another process (make -j, ctest -j) finished the same deck first
    removeTree(tmp);
    return dir;
  }
  if (std::rename(tmp.c_str(), dir.c_str()) != 0) {
    if (!lookup(k).empty()) {
      removeTree(tmp);
      return dir;
    }
    throw FlowError(711, dir, "cannot move cache entry into place");
  }
  return dir;
}

size_t RunCache::removeStaleTemporaries() const {
  size_t removed = 0;
  DIR* d = ::opendir(dir_.c_str());
  if (!d) return 0;
  std::vector<std::string> stale;
  while (dirent* e = ::readdir(d)) {
    std::string name = e->d_name;
    size_t at = name.rfind(".tmp.");
    if (at == std::string::npos) continue;
    char* end = nullptr;
    long pid = std::strtol(name.c_str() + at + 5, &end, 10);
    if (pid <= 0 || *end != '\0') continue;
    // Gone, or not ours to signal: either way no run of ours writes there.
    if (::kill(pid_t(pid), 0) != 0 && errno == ESRCH) stale.push_back(dir_ + "/" + name);
  }
  ::closedir(d);
  for (const auto& path : stale) {
    removeTree(path);
    ++removed;
  }
  return removed;
}

}  // namespace js
