// `joulescale liberty --model FILE.vtm --vdd V --temp T --out FILE.lib
// [--left-out FILE]`: the arguments, then liberty/VtModelLiberty; writes
// FILE.lib and FILE.corner.  A refused Liberty (JS-3660: the cell's model is
// left out in vdd's region; JS-3521/3522: no value) exits 1 and leaves neither
// file, an older one removed: it is not this model's Liberty at this point.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "app/ModelLiberty.h"
#include "corner/LeftOut.h"
#include "corner/VtGrid.h"
#include "fit/VtModel.h"
#include "liberty/VtModelLiberty.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

double number(CommandLine& cl, const std::string& flag, const std::string& v) {
  char* end = nullptr;
  double x = std::strtod(v.c_str(), &end);
  if (v.empty() || *end) cl.fail(90, flag + " needs a number, got '" + v + "'");
  return x;
}

}  // namespace

int runModelLiberty(int argc, char** argv) {
  std::string modelPath, out, leftOutPath = LeftOutList::defaultPath();
  double vdd = NAN, temp = NAN;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--model")) modelPath = cl.value();
    else if (cl.is("--vdd")) vdd = number(cl, "--vdd", cl.value());
    else if (cl.is("--temp")) temp = number(cl, "--temp", cl.value());
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--left-out")) leftOutPath = cl.value();
    else cl.unknown();
  }
  if (modelPath.empty() || out.empty() || std::isnan(vdd) || std::isnan(temp))
    cl.fail(91, "--model FILE.vtm, --vdd V, --temp T and --out FILE.lib are required together");
  if (!(vdd > 0 && vdd <= 2.0)) cl.fail(92, "--vdd out of 0..2 V");
  VtCellModel m = VtModelFile::read(modelPath);
  const LeftOutList leftOut = LeftOutList::read(leftOutPath);
  std::string cornerPath = out.size() > 4 && out.compare(out.size() - 4, 4, ".lib") == 0
                               ? out.substr(0, out.size() - 4) + ".corner"
                               : out + ".corner";
  VtModelLibertyText lib;
  try {
    lib = VtModelLiberty::write(m, vdd, temp, modelPath, leftOut);
  } catch (const FlowError&) {
    std::remove(out.c_str());
    std::remove(cornerPath.c_str());
    throw;
  }
  const Corner& corner = lib.corner;
  makeParentDirs(out);
  writeFileAtomic(out, lib.text);
  writeFileAtomic(cornerPath, cornerFileText(corner));
  std::printf("[%s] %s: Liberty from the V/T model at %g V, %g C (slew_scale %g)%s -> %s (+ %s)\n", corner.name.c_str(),
              m.cell.c_str(), vdd, temp, corner.slewScale, m.rangeNote(vdd, temp).c_str(), out.c_str(),
              cornerPath.c_str());
  return 0;
}

}  // namespace js
