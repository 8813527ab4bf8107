// `joulescale liberty --model FILE.vtm --vdd V --temp T --out FILE.lib`: a
// cell's Liberty at any (VDD, T) from its V/T model (issue 13), no ngspice.
#pragma once

namespace js {

int runModelLiberty(int argc, char** argv);

}  // namespace js
