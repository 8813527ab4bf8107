// joulescale kit-compare: our CSVs at the kit's PVT points against the kit's
// shipped tables (the independent reference), with the two checks of
// verify/KitAgreement.h.  Wired into main.cpp under the command word
// "kit-compare"; takes the arguments after it.
#pragma once

namespace js {

int runKitCommand(int argc, char** argv);

}  // namespace js
