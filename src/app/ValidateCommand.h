// joulescale direct: OpenSTA on our Liberty against direct transistor-level
// runs (src/verify/DirectAgreement.h).  Wired into main.cpp by its owner.
#pragma once

namespace js {

// argv[0] is the command word ("direct").  Exit 0 when every arc and chain
// is within tolerance, 3 when any is not or any point failed, FlowError 13xx
// on bad arguments or tool failures.
int runValidateCommand(int argc, char** argv);

}  // namespace js
