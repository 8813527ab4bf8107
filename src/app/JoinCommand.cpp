// joulescale join: the parts of a cell's session split by slew rows
// (characterise --part K/N) as the cell's one CSV and cell model.
#include <cstdio>
#include <regex>
#include <set>
#include <string>
#include <vector>

#include "app/Command.h"
#include "cell/CellModelFile.h"
#include "flow/SlewPart.h"
#include "measure/ConstraintRow.h"
#include "measure/Measurement.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale join --out DIR/NAME.csv PART.csv...\n"
    "       joulescale join --out DIR/NAME.constraints.csv PART.csv...\n"
    "\n"
    "Joins DIR/NAME.part-K-of-N.csv, K = 1..N (written by `joulescale characterise\n"
    "--part K/N`), into DIR/NAME.csv and its cell model DIR/NAME.cell.  Every part\n"
    "must be given once, all measured from the same cell model, and leakage must\n"
    "come from exactly one of them.  No value is changed or filled in: a row that\n"
    "failed in its part stays failed, and the exit status is then 3.\n"
    "A latch's constraints (`joulescale constraints --part K/N`,\n"
    "NAME.constraints.part-K-of-N.csv, no cell model beside them) join the same way.\n";

int runJoin(int argc, char** argv) {
  std::string out;
  std::vector<std::string> inputs;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--out")) out = cl.value();
    else if (!cl.arg().empty() && cl.arg()[0] != '-') inputs.push_back(cl.arg());
    else cl.unknown();
  }
  if (out.empty()) cl.fail(2304, "--out is required");
  if (inputs.empty()) cl.fail(2305, "no part CSV files");

  static const std::regex partName(R"(^(.*)\.part-([0-9]+)-of-([0-9]+)\.csv$)");
  const std::string outStem = out.size() > 4 ? out.substr(0, out.size() - 4) : out;
  int count = 0;
  std::set<int> seen;
  std::string cellText;
  std::vector<std::vector<Measurement>> parts;
  std::vector<std::vector<ConstraintRow>> constraintParts;
  const std::string constraintTag = ".constraints";
  const bool constraints = outStem.size() > constraintTag.size() &&
                           outStem.compare(outStem.size() - constraintTag.size(), constraintTag.size(), constraintTag) == 0;
  size_t partsWithLeakage = 0;
  for (const auto& path : inputs) {
    std::smatch m;
    if (!std::regex_match(path, m, partName))
      throw FlowError(2306, path, "not a part file (NAME.part-K-of-N.csv)");
    if (m[1].str() != outStem) throw FlowError(2307, path, "is not a part of " + out);
    int k = std::stoi(m[2].str()), n = std::stoi(m[3].str());
    if (count == 0) count = n;
    if (n != count || k < 1 || k > n)
      throw FlowError(2308, path, "part " + std::to_string(k) + " of " + std::to_string(n) +
                                      " does not belong to a split in " + std::to_string(count));
    if (!seen.insert(k).second) throw FlowError(2309, path, "part " + std::to_string(k) + " given twice");
    std::string csvText, modelText;
    if (!readFile(path, csvText)) throw FlowError(2310, path, "cannot read part CSV");
    if (constraints) {
      constraintParts.push_back(ConstraintRowSet::fromCsv(csvText, path));
      continue;
    }
    const std::string modelPath = CellModelFile::pathBeside(path);
    if (!readFile(modelPath, modelText)) throw FlowError(2311, modelPath, "cannot read the part's cell model");
    if (cellText.empty()) cellText = modelText;
    else if (modelText != cellText)
      throw FlowError(2312, modelPath, "cell model differs from " + CellModelFile::pathBeside(inputs.front()));
    parts.push_back(MeasurementSet::fromCsv(csvText, path));
    for (const auto& r : parts.back())
      if (r.table == "leakage_power") {
        ++partsWithLeakage;
        break;
      }
  }
  if (int(seen.size()) != count)
    throw FlowError(2313, out, std::to_string(seen.size()) + " of " + std::to_string(count) + " parts given");
  if (constraints) {
    std::vector<ConstraintRow> rows = SlewPart::join(constraintParts);
    writeFileAtomic(out, ConstraintRowSet::toCsv(rows));
    size_t failed = 0;
    for (const auto& r : rows)
      if (r.status != "ok") ++failed;
    std::printf("join: %s from %d parts, %zu rows, %zu failed\n", out.c_str(), count, rows.size(), failed);
    if (failed) {
      std::fprintf(stderr, "JS-2316 %s: %zu constraint rows failed in their parts (named by constraints)\n",
                   out.c_str(), failed);
      return 3;
    }
    return 0;
  }
  if (partsWithLeakage != 1)
    throw FlowError(2314, out, "leakage rows in " + std::to_string(partsWithLeakage) +
                                   " parts; exactly one part measures them");

  std::vector<Measurement> rows = SlewPart::join(parts);
  // The sidecar first: a CSV is only ever seen beside the model it was measured from.
  writeFileAtomic(CellModelFile::pathBeside(out), cellText);
  writeFileAtomic(out, MeasurementSet::toCsv(rows));
  size_t failed = 0;
  for (const auto& r : rows)
    if (r.status != "ok") ++failed;
  std::printf("join: %s from %d parts, %zu rows, %zu failed\n", out.c_str(), count, rows.size(), failed);
  if (failed) {
    std::fprintf(stderr, "JS-2315 %s: %zu rows failed in their parts (named by characterise)\n", out.c_str(), failed);
    return 3;
  }
  return 0;
}

const CommandRegistration registration{
    {"join", "the parts of a cell's session split by slew rows as its one CSV and cell model", kHelp, runJoin}};

}  // namespace

}  // namespace js
