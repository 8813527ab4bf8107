// Runs one OpenSTA session: a Tcl script filled from a tcl/ template, run as
// `sta -no_init -no_splash -exit script.tcl` in its own folder.  sta's exit
// code does not change on warnings, so the captured output is scanned and any
// line with "Warning" or "Error" fails the session (FlowError 1311).
#pragma once
#include <map>
#include <string>

namespace js {

class StaSession {
public:
  // tcl/<name> from the source tree's tcl/.  FlowError 1310 if unreadable.
  static std::string loadTemplate(const std::string& name);
  static std::string templateDir();

  // Fills tcl/<templateName>, writes it and `files` (name -> text, e.g. the
  // Verilog netlist) into workDir, runs sta there and returns its output
  // (stdout and stderr).  FlowError 1310 when sta cannot start, 1311 on any
  // Warning/Error line, 1312 when the script stopped before `JS_STA_DONE`.
  static std::string run(const std::string& templateName, const std::map<std::string, std::string>& slots,
                         const std::map<std::string, std::string>& files, const std::string& workDir,
                         const std::string& label);

  // Lines holding "Warning" or "Error" (case-sensitive, as OpenSTA writes them).
  static std::string firstProblemLine(const std::string& output);
};

}  // namespace js
