// `joulescale liberty --model FILE.vtm --vdd V --temp T --out FILE.lib`: the
// arguments, then liberty/VtModelLiberty; writes FILE.lib and FILE.corner.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "app/ModelLiberty.h"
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
  std::string modelPath, out;
  double vdd = NAN, temp = NAN;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--model")) modelPath = cl.value();
    else if (cl.is("--vdd")) vdd = number(cl, "--vdd", cl.value());
    else if (cl.is("--temp")) temp = number(cl, "--temp", cl.value());
    else if (cl.is("--out")) out = cl.value();
    else cl.unknown();
  }
  if (modelPath.empty() || out.empty() || std::isnan(vdd) || std::isnan(temp))
    cl.fail(91, "--model FILE.vtm, --vdd V, --temp T and --out FILE.lib are required together");
  if (!(vdd > 0 && vdd <= 2.0)) cl.fail(92, "--vdd out of 0..2 V");
  VtCellModel m = VtModelFile::read(modelPath);
  VtModelLibertyText lib = VtModelLiberty::write(m, vdd, temp, modelPath);
  const Corner& corner = lib.corner;
  makeParentDirs(out);
  writeFileAtomic(out, lib.text);
  std::string cornerPath = out.size() > 4 && out.compare(out.size() - 4, 4, ".lib") == 0
                               ? out.substr(0, out.size() - 4) + ".corner"
                               : out + ".corner";
  writeFileAtomic(cornerPath, cornerFileText(corner));
  std::printf("[%s] %s: Liberty from the V/T model at %g V, %g C (slew_scale %g)%s -> %s (+ %s)\n", corner.name.c_str(),
              m.cell.c_str(), vdd, temp, corner.slewScale, m.rangeNote(vdd, temp).c_str(), out.c_str(),
              cornerPath.c_str());
  return 0;
}

}  // namespace js
