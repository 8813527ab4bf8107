#include "verify/StaSession.h"

#include <sys/wait.h>

#include <cstdlib>

#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/SourceTree.h"
#include "util/TemplateText.h"

namespace js {

std::string StaSession::templateDir() {
  return sourceTreeDir() + "/tcl";
}

std::string StaSession::loadTemplate(const std::string& name) {
  std::string path = templateDir() + "/" + name, text;
  if (!readFile(path, text)) throw FlowError(1310, path, "cannot read Tcl template");
  return text;
}

std::string StaSession::firstProblemLine(const std::string& output) {
  for (const auto& line : split(output, '\n'))
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos) return trim(line);
  return "";
}

std::string StaSession::run(const std::string& templateName, const std::map<std::string, std::string>& slots,
                            const std::map<std::string, std::string>& files, const std::string& workDir,
                            const std::string& label) {
  std::string script = TemplateText(loadTemplate(templateName), templateDir() + "/" + templateName).fill(slots);
  makeDirs(workDir);
  for (const auto& f : files) writeFileAtomic(workDir + "/" + f.first, f.second);
  writeFileAtomic(workDir + "/script.tcl", script);
  std::string cmd = "cd " + shellQuote(workDir) + " && sta -no_init -no_splash -exit script.tcl >sta.log 2>&1";
  int rc = std::system(cmd.c_str());
  std::string output;
  readFile(workDir + "/sta.log", output);
  if (rc == -1 || (WIFEXITED(rc) && WEXITSTATUS(rc) == 127))
    throw FlowError(1324, label, "cannot run sta (is OpenSTA on PATH?)");
  std::string problem = firstProblemLine(output);
  if (!problem.empty()) throw FlowError(1311, label, "OpenSTA: " + problem + " (" + workDir + "/sta.log)");
  if (output.find("JS_STA_DONE") == std::string::npos)
    throw FlowError(1312, label, "OpenSTA stopped before the end of " + workDir + "/script.tcl (see sta.log)");
  return output;
}

}  // namespace js
