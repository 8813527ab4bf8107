// Runs one deck in one batch ngspice session and checks that it finished.
#pragma once
#include <functional>
#include <string>

namespace js {

struct RunOutcome {
  std::string workDir;    // holds deck.sp, ngspice.log and the result files
  double seconds = 0.0;   // wall time of the ngspice process
  double cpuSeconds = 0.0;  // its user + system CPU time (robust under load)
};

class NgspiceRunner {
public:
  // "CPU WALL" seconds of the session, written into workDir after the run.
  static constexpr const char* cpuFile = "cpu.txt";
  // Writes deck.sp and .spiceinit (decks/spiceinit) into workDir, runs
  // `ngspice -b deck.sp -o ngspice.log` there.  Throws FlowError 701 when
  // ngspice cannot start, 702 when it rejects the deck (its first error line
  // is quoted), 703 when the deck stopped before its end marker.
  // `onProgress` is called with each `JS_PROGRESS ...` line the deck
  // echoes, while ngspice runs (the log is read as it grows).
  static RunOutcome run(const std::string& deckText, const std::string& workDir,
                        const std::string& label,
                        const std::function<void(const std::string&)>& onProgress = {});
  // "ngspice-45"; cached per process.
  static std::string version();
  // First fatal line of an ngspice log, "" if none.  Failed `meas` lines are
  // not fatal: the deck records them as point status.
  static std::string firstFatalLine(const std::string& log);
};

}  // namespace js
