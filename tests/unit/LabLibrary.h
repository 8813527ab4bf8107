// Our Liberty for the Verilog, SDF and ring tests, made through the product
// path: `Characteriser` (ngspice through the shared test cache; the same
// decks the Liberty and direct-agreement tests run, so a warm cache serves
// them), `joulescale liberty` (the latch with its constraints) and
// `joulescale merge`.  A file lock in the test cache makes parallel test
// processes wait for each other instead of simulating the same decks twice.
#pragma once
#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <string>
#include <thread>
#include <vector>

#include "TestSupport.h"
#include "cell/CellName.h"
#include "flow/Characteriser.h"
#include "app/Command.h"
#include "corner/Corner.h"
#include "liberty/LibertyWriter.h"
#include "measure/Measurement.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js::test {

inline const std::vector<std::string>& labCells() { return labCellNames(); }

class CacheLock {
public:
  CacheLock() {
    makeDirs(testCache());
    fd_ = ::open((testCache() + "/.lab-library.lock").c_str(), O_CREAT | O_RDWR, 0644);
    if (fd_ >= 0) ::flock(fd_, LOCK_EX);
  }
  ~CacheLock() {
    if (fd_ >= 0) {
      ::flock(fd_, LOCK_UN);
      ::close(fd_);
    }
  }

private:
  int fd_ = -1;
};

// Characterises `cells` at corners/<corner>.corner, or at the corner file
// `cornerNameOrFile` when it is a path (two ngspice at a time), writes dir/<cell>.lib
// and the merged library; returns the merged path.  FlowError 1399-style
// failures name the cell.
inline std::string labLibrary(const std::string& dir, const std::string& cornerNameOrFile,
                              const std::vector<std::string>& cells = labCells()) {
  const std::string cornerFile =
      cornerNameOrFile.find('/') != std::string::npos ? cornerNameOrFile
                                                      : sourceDir() + "/corners/" + cornerNameOrFile + ".corner";
  Corner corner = CornerReader::read(cornerFile);
  makeDirs(dir);
  CacheLock lock;
  std::vector<std::string> errors(cells.size());
  auto worker = [&](size_t first) {
    Characteriser flow(FlowPaths::fromEnvironment(testCache()));
    for (size_t i = first; i < cells.size(); i += 2) {
      try {
        CharacterisationResult r = flow.characterise(cells[i], corner);
        if (r.failedRows()) errors[i] = std::to_string(r.failedRows()) + " failed rows";
        r.write(dir);
        bool latch = false;
        for (const auto& f : r.cell.functions) latch = latch || f.latch.has_value();
        if (latch) {
          bool hit = false;
          auto rows = flow.constraints(cells[i], corner, hit);
          writeFileAtomic(dir + "/" + cells[i] + ".constraints.csv", ConstraintRowSet::toCsv(rows));
        }
      } catch (const FlowError& e) {
        errors[i] = e.line();
      }
    }
  };
  std::thread t0(worker, 0), t1(worker, 1);
  t0.join();
  t1.join();
  for (size_t i = 0; i < cells.size(); ++i)
    if (!errors[i].empty()) throw FlowError(1399, cells[i], errors[i]);
  const std::string merged = dir + "/" + LibertyWriter::libraryName(corner) + ".lib";
  std::vector<std::string> merge = {"merge", "--corner", cornerFile, "--out", merged};
  for (const auto& c : cells) {
    std::string lib = dir + "/" + c + ".lib";
    std::vector<std::string> args = {"liberty", "--cell", c, "--corner", cornerFile, "--csv", dir + "/" + c + ".csv",
                                     "--out", lib};
    if (fileExists(dir + "/" + c + ".constraints.csv")) {
      args.push_back("--constraints");
      args.push_back(dir + "/" + c + ".constraints.csv");
    }
    if (callCommand(args) != 0) throw FlowError(1399, c, "joulescale liberty failed");
    merge.push_back(lib);
  }
  if (callCommand(merge) != 0) throw FlowError(1399, dir, "joulescale merge failed");
  return merged;
}

}  // namespace js::test
