// Subcommands of the joulescale binary, one file each (src/app/*Command.cpp).
// Each takes the arguments after the command word and returns the exit code;
// errors are thrown as FlowError and printed by main as one line.
#pragma once

namespace js {

int runLibertyCommand(int argc, char** argv);   // liberty, merge (LibertyCommand.cpp)
int runDeviceCommand(int argc, char** argv);    // device sweeps and fits (DeviceCommand.cpp)
int runTripCommand(int argc, char** argv);      // V_M and the Eq. 4/9/10 models (TripCommand.cpp)
int runLatchReportCommand(int argc, char** argv);  // reports/latch.md tables (LatchReportCommand.cpp)
int runMonteCarloCommand(int argc, char** argv);   // issue 15: sigma(V_M), spread, POCV (MonteCarloCommand.cpp)
extern const char* kMonteCarloHelp;

}  // namespace js
