// What one `joulescale power-playback` run played back, its gates and its
// report (reports/power-playback.md): the worst |error| of each kind (output
// edges, input-pin edges, leakage states) against its bound.  A kind that has
// a run not ok, or no value at all, is not judged: its line says so and is
// not a Gate line that parses, so UnmetList fails on it.
#pragma once
#include <string>
#include <vector>

#include "verify/PowerPlayback.h"

namespace js {

struct PowerPlaybackRun {
  std::vector<PowerPlaybackResult> outputEdges, inputEdges;
  std::vector<LeakagePlaybackResult> leakage;
};

class PowerPlaybackReport {
public:
  static constexpr const char* kOutputGate = "power-playback-worst-error";
  static constexpr const char* kInputGate = "input-power-playback-worst-error";
  static constexpr const char* kInputAbsGate = "input-power-playback-worst-abs-error";   // below 0.4 fJ
  static constexpr const char* kLeakageGate = "leakage-playback-worst-error";

  // The three gate lines, each with its newline.
  static std::string gateLines(const PowerPlaybackRun& run, double bound);
  // 0 when every gate is judged and met, 5 when a value is past the bound
  // (and every run is ok), 3 when a run is not ok or a kind has nothing
  // played back (its gate is not judged).
  static int exitCode(const PowerPlaybackRun& run, double bound);
  // The whole report; `liberty` and `corner` as the report names them,
  // `command` the line that made it.
  static std::string markdown(const PowerPlaybackRun& run, double bound, const std::string& liberty,
                              const std::string& corner, const std::string& command);
};

}  // namespace js
