#include "sim/NgspiceRunner.h"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>

#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

std::string NgspiceRunner::version() {
  static std::string cached;
  if (!cached.empty()) return cached;
  FILE* p = ::popen("ngspice -v 2>&1", "r");
  if (!p) throw FlowError(701, "ngspice", "cannot start ngspice (is it on PATH?)");
  char buf[256];
  std::string text;
  while (std::fgets(buf, sizeof buf, p)) text += buf;
  int rc = ::pclose(p);
  size_t at = text.find("ngspice-");
  if (rc != 0 || at == std::string::npos)
    throw FlowError(706, "ngspice", "ngspice -v did not report a version (is ngspice on PATH?)");
  size_t end = text.find_first_of(" \n", at);
  cached = text.substr(at, end - at);
  return cached;
}

std::string NgspiceRunner::firstFatalLine(const std::string& log) {
  for (const auto& raw : split(log, '\n')) {
    std::string line = trim(raw);
    if (line.empty()) continue;
    bool measFailure = line.find("meas ") != std::string::npos || line.rfind("Error: measure", 0) == 0;
    if (measFailure) continue;
    if (line.rfind("Error on line", 0) == 0 || line.rfind("Error:", 0) == 0 ||
        line.find("Could not find include file") != std::string::npos ||
        line.find("unknown subckt") != std::string::npos ||
        line.find("Unknown model type") != std::string::npos ||
        line.rfind("Fatal error", 0) == 0 || line.find("fatal error") != std::string::npos ||
        line.rfind("ERROR", 0) == 0)
      return line;
  }
  return "";
}

namespace {

// Runs `cmd` under /bin/sh; while it runs, hands every new JS_PROGRESS line
// of `log` to onProgress.  Returns the wait status (-1 if it cannot start).
int runWatching(const std::string& cmd, const std::string& log,
                const std::function<void(const std::string&)>& onProgress, double& cpuSeconds) {
  pid_t pid = ::fork();
  if (pid < 0) return -1;
  if (pid == 0) {
    ::execl("/bin/sh", "sh", "-c", cmd.c_str(), static_cast<char*>(nullptr));
    ::_exit(127);
  }
  size_t seen = 0;
  std::string partial;
  auto scan = [&]() {
    if (!onProgress) return;
    std::ifstream in(log, std::ios::binary);
    if (!in) return;
    in.seekg(std::streamoff(seen));
    std::string fresh((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    if (fresh.empty()) return;
    partial += fresh;
    seen += fresh.size();
    size_t nl;
    while ((nl = partial.find('\n')) != std::string::npos) {
      std::string line = trim(partial.substr(0, nl));
      partial.erase(0, nl + 1);
      if (line.rfind("JS_PROGRESS", 0) == 0) onProgress(line);
    }
  };
  int status = 0;
  // wait4: the shell's CPU time includes the ngspice it waited for.
  struct rusage usage {};
  while (true) {
    pid_t r = ::wait4(pid, &status, WNOHANG, &usage);
    if (r == pid) break;
    if (r < 0 && errno != EINTR) return -1;
    scan();
    ::usleep(200000);
  }
  scan();
  cpuSeconds = double(usage.ru_utime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec) +
               double(usage.ru_stime.tv_sec) + 1e-6 * double(usage.ru_stime.tv_usec);
  return status;
}

}  // namespace

RunOutcome NgspiceRunner::run(const std::string& deckText, const std::string& workDir,
                              const std::string& label,
                              const std::function<void(const std::string&)>& onProgress) {
  makeDirs(workDir);
  writeFileAtomic(workDir + "/deck.sp", deckText);
  writeFileAtomic(workDir + "/.spiceinit", TemplateText::load("spiceinit").text());
  std::string cmd = "cd " + shellQuote(workDir) +
                    " && ngspice -b deck.sp -o ngspice.log >ngspice.stdout 2>&1";
  auto t0 = std::chrono::steady_clock::now();
  double cpu = 0.0;
  int rc = runWatching(cmd, workDir + "/ngspice.log", onProgress, cpu);
  auto t1 = std::chrono::steady_clock::now();
  RunOutcome out{workDir, std::chrono::duration<double>(t1 - t0).count(), cpu};
  // CPU seconds beside the results: load-robust cost figures (bench_cells).
  writeFileAtomic(workDir + "/" + cpuFile, formatDouble(cpu, 6) + " " + formatDouble(out.seconds, 6) + "\n");

  std::string log, stdoutText;
  readFile(workDir + "/ngspice.log", log);
  readFile(workDir + "/ngspice.stdout", stdoutText);
  log += stdoutText;
  if (rc == -1 || (WIFEXITED(rc) && WEXITSTATUS(rc) == 127))
    throw FlowError(707, label, "cannot run ngspice (is it on PATH?)");
  std::string fatal = firstFatalLine(log);
  if (!fatal.empty())
    throw FlowError(702, label, "ngspice rejected the deck " + workDir + "/deck.sp: " + fatal);
  if (!WIFEXITED(rc) || WEXITSTATUS(rc) != 0)
    throw FlowError(708, label, "ngspice exited with status " + std::to_string(WEXITSTATUS(rc)) +
                                    " on " + workDir + "/deck.sp");
  if (log.find("JOULESCALE_DECK_DONE") == std::string::npos)
    throw FlowError(703, label, "deck " + workDir + "/deck.sp stopped before its end (see ngspice.log)");
  return out;
}

}  // namespace js
