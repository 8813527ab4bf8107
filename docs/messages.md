# Messages

Every numbered message of joulescale, one number per message. Generated from the
source by `tclsh scripts/find_messages.tcl > docs/messages.md` (`make messages`); do not
edit by hand. JS-1 to JS-99 are command-line errors (exit 2); other errors exit 1; the
text shows the message's literal parts, `…` where a value is inserted.

| number | where | message |
|---|---|---|
| JS-3 | src/app/Command.cpp | JS-3 command line: unknown command '%s' (joulescale --help lists them)\n |
| JS-10 | src/app/CellRunArgs.h | --cell is required |
| JS-11 | src/app/CellRunArgs.h | --corner and --out are required |
| JS-14 | src/app/ArcsCommand.cpp | --cell is required |
| JS-15 | src/app/LibertyCommand.cpp | --corner and --out are required |
| JS-16 | src/app/LibertyCommand.cpp | --cell and --csv are required |
| JS-17 | src/app/MergeCommand.cpp | --corner and --out are required |
| JS-18 | src/app/MergeCommand.cpp | no input Liberty files |
| JS-19 | src/app/StudyArgs.h |  needs --out DIR |
| JS-20 | src/app/LatchReportCommand.cpp | latch-report needs --constraints and --out |
| JS-21 | src/app/RingCommand.cpp | --lib follows its --corner |
| JS-22 | src/app/RingCommand.cpp | --label follows its --corner |
| JS-23 | src/app/RingCommand.cpp | --stand-in follows its --corner |
| JS-24 | src/app/RingCommand.cpp | --inverters needs an integer |
| JS-25 | src/app/RingCommand.cpp | at least one --corner with its --lib |
| JS-26 | src/app/RingCommand.cpp | corner  …  has no --lib |
| JS-27 | src/app/SdfCheckCommand.cpp |  needs a non-negative number, not ' … ' |
| JS-28 | src/app/SdfCheckCommand.cpp | --netlist, --lib, --sdf, --sdf-delays, --clock, --to and --work are required |
| JS-29 | src/app/SdfCommand.cpp |  needs a non-negative number, not ' … ' |
| JS-30 | src/app/SdfCommand.cpp | --digits needs an integer 1..9 |
| JS-31 | src/app/SdfCommand.cpp | --netlist, --lib and --out are required |
| JS-32 | src/app/VerilogCommand.cpp |  needs a non-negative number, not ' … ' |
| JS-33 | src/app/VerilogCommand.cpp | give one of --lib and --corner |
| JS-34 | src/app/VerilogCommand.cpp | --out is required |
| JS-35 | src/app/ExtractCommand.cpp | --resistance takes on or off, not ' … ' |
| JS-36 | src/app/ExtractCommand.cpp | --cell and --out are required |
| JS-37 | src/app/MonteCarloCommand.cpp |  takes numbers, not ' … ' |
| JS-38 | src/app/MonteCarloCommand.cpp |  needs at least one number |
| JS-39 | src/app/MonteCarloCommand.cpp | monte-carlo needs --out DIR |
| JS-40 | src/app/MonteCarloCommand.cpp | --samples must be at least 2 (sigma needs two values) |
| JS-41 | src/app/MonteCarloCommand.cpp | --seed must be a positive integer (ngspice's seed option) |
| JS-42 | src/app/MonteCarloCommand.cpp | unknown part ' … ' (vm, spread, pocv) |
| JS-43 | src/app/MonteCarloCommand.cpp | --write-sample must be below --samples |
| JS-44 | src/app/MonteCarloCommand.cpp | --parts pocv needs --lib DIR (the lab-nominal results of make lab) |
| JS-45 | src/app/ChooseGridCommand.cpp | --parts needs a whole number 1..64, got ' … ' |
| JS-46 | src/app/ChooseGridCommand.cpp | --jobs needs a whole number 1..64, got ' … ' |
| JS-47 | src/app/ChooseGridCommand.cpp | --target is a fraction below the 5 % bar (0 < F < 0.05), got ' … ' |
| JS-48 | src/app/ChooseGridCommand.cpp | --corner, --cells and --out are required |
| JS-49 | src/app/GridReportCommand.cpp | --report and at least one corner file are required |
| JS-50 | src/app/VtPlanCommand.cpp | --plan, --cell and --out are required |
| JS-53 | src/app/CellRunArgs.h | --decks  …  holds no spiceinit: not a deck template folder (a copy of decks/) |
| JS-61 | src/app/JunctionCommand.cpp | junction needs --out DIR |
| JS-69 | src/app/LsMinimumCommand.cpp | --temps needs comma-separated numbers, got ' … ' |
| JS-70 | src/app/LsMinimumCommand.cpp | --netlist follows its --cell |
| JS-71 | src/app/LsMinimumCommand.cpp | --vpwr needs a voltage above 0.2 V, got ' … ' |
| JS-72 | src/app/LsMinimumCommand.cpp | at least one --cell |
| JS-73 | src/app/KitCellsCommand.cpp | --limit takes a fraction between 0 and 1 |
| JS-74 | src/app/KitCellsCommand.cpp | --errors and --report are required |
| JS-77 | src/app/PowerKitCommand.cpp | --corners and --cells are required |
| JS-78 | src/app/PowerPlaybackCommand.cpp | --cell, --corner and --lib are required |
| JS-79 | src/app/PowerPlaybackCommand.cpp | --slew and --load take positive values in s and F |
| JS-80 | src/app/PowerPlaybackCommand.cpp | --limit takes a positive fraction |
| JS-81 | src/app/PowerPlaybackCommand.cpp | --input-slew takes positive values in s |
| JS-84 | src/app/VtModelCommand.cpp | --check  … : …  is not a held-out point of  …  (held-out VDD x held-out temperature) |
| JS-85 | src/app/VtModelCommand.cpp | ' … ' is not a number in ' … ' |
| JS-86 | src/app/VtModelCommand.cpp | --jobs needs 1..64 |
| JS-87 | src/app/VtModelCommand.cpp | --points needs 1..50 |
| JS-88 | src/app/VtModelCommand.cpp | --check takes VDD:T,... (e.g. 0.625:50,1.125:100), not ' … ' |
| JS-89 | src/app/VtModelCommand.cpp | --plan, --results and --out are required |
| JS-90 | src/app/ModelLibertyPart.cpp |  needs a number, got ' … ' |
| JS-91 | src/app/ModelLibertyPart.cpp | --model FILE.vtm, --vdd V, --temp T and --out FILE.lib are required together |
| JS-92 | src/app/ModelLibertyPart.cpp | --vdd out of 0..2 V |
| JS-100 | src/cell/Netlist.cpp | netlist path  …  is a directory |
| JS-101 | src/cell/Netlist.cpp | cell ' … ' not found in  |
| JS-102 | src/cell/Netlist.cpp | : … continuation line '+' with no card before it |
| JS-103 | src/cell/Netlist.cpp | : … subckt  …  has no .ends |
| JS-104 | src/cell/Netlist.cpp | bad number in ' … ' on  |
| JS-105 | src/cell/Netlist.cpp | transistor  …  lacks w= or l= |
| JS-106 | src/cell/Netlist.cpp | nested .subckt inside  …  is not supported |
| JS-107 | src/cell/Netlist.cpp | MOSFET  …  needs d g s b model, got  …  fields |
| JS-108 | src/cell/Netlist.cpp | cannot open netlist  |
| JS-109 | src/cell/Netlist.cpp | cannot read netlist  |
| JS-110 | src/cell/CellModel.cpp | pin  …  appears twice in subckt  |
| JS-111 | src/cell/CellModel.cpp | subckt  …  has no pins |
| JS-120 | src/cell/CellModelFile.cpp | not a joulescale cell model file |
| JS-121 | src/cell/CellModelFile.cpp | no subckt section |
| JS-122 | src/cell/CellModelFile.cpp | : … ' … ' needs  …  fields, has  |
| JS-123 | src/cell/CellModelFile.cpp | : … unknown record ' … ' |
| JS-124 | src/cell/CellModelFile.cpp | no cell record |
| JS-125 | src/cell/CellModelFile.cpp |  pins recorded, the subckt has  |
| JS-126 | src/cell/CellModelFile.cpp | related power pin  …  recorded, the subckt gives  |
| JS-127 | src/cell/CellModelFile.cpp | side input ' … ' is not PIN=0\|1 |
| JS-128 | src/cell/CellModelFile.cpp | no cell model beside the CSV (joulescale characterise writes it) |
| JS-129 | src/cell/CellModelFile.cpp | pin  …  ( … ) recorded, the subckt gives  …  ( … ) |
| JS-130 | src/cell/FunctionExtractor.cpp | output  …  holds state but is not a transparent latch:  |
| JS-131 | src/cell/FunctionExtractor.cpp | functionString … too many inputs:  |
| JS-132 | src/cell/FunctionExtractor.cpp | functionString … truth table has  …  entries for  …  inputs |
| JS-133 | src/cell/FunctionExtractor.cpp | too many inputs:  |
| JS-134 | src/cell/FunctionExtractor.cpp | settled levels have  …  inputs, cell has  |
| JS-135 | src/cell/FunctionExtractor.cpp | input  …  missing from settled levels |
| JS-136 | src/cell/FunctionExtractor.cpp | settled output  …  is not an output of the cell |
| JS-137 | src/cell/FunctionExtractor.cpp | no settled levels for output  |
| JS-138 | src/cell/FunctionExtractor.cpp | levels of  …  are not  … x |
| JS-139 | src/cell/FunctionExtractor.cpp | output  …  is not a logic level ( … ) after  …  then  |
| JS-201 | src/corner/Corner.cpp | cannot read corner file |
| JS-202 | src/corner/Corner.cpp | ' … ' is not a number …  in  …  (write 1.8, 1.8 …  or 1.8  … ) |
| JS-203 | src/corner/Corner.cpp | empty list |
| JS-204 | src/corner/Corner.cpp | expected 'key = value' |
| JS-205 | src/corner/Corner.cpp | no value for ' … ' |
| JS-206 | src/corner/Corner.cpp | unknown process section ' … ' |
| JS-207 | src/corner/Corner.cpp | vdd out of 0..2 V:  |
| JS-208 | src/corner/Corner.cpp |  must be a positive factor:  |
| JS-209 | src/corner/Corner.cpp |  must be a whole number of steps per kit interval, 1..8:  |
| JS-210 | src/corner/Corner.cpp | unknown key ' … ' |
| JS-211 | src/corner/Corner.cpp | missing field ' … ' |
| JS-212 | src/corner/Corner.cpp | ' … ' given twice (first on line  … ) |
| JS-213 | src/corner/Corner.cpp |  out of 0..2 V:  |
| JS-214 | src/corner/Corner.cpp | netlist must be kit, extracted or extracted-rc, not ' … ' |
| JS-215 | src/corner/Corner.cpp | unknown procedure ' … ' (timing, capacitance, leakage, power) |
| JS-216 | src/corner/Corner.cpp | window_tries must be a whole count of windows, 1..20:  |
| JS-217 | src/corner/Corner.cpp | procedures must include timing |
| JS-218 | src/corner/Corner.cpp | transient_steps must be a whole count of steps, 100..1e8:  |
| JS-301 | src/liberty/LibertyParser.cpp | :0 … cannot open Liberty file |
| JS-302 | src/liberty/LibertyParser.cpp | , got  |
| JS-303 | src/liberty/LibertyParser.cpp | unterminated /* comment |
| JS-304 | src/liberty/LibertyParser.cpp | no Liberty group found |
| JS-305 | src/liberty/LibertyParser.cpp | bad number in list \" … \" |
| JS-306 | src/liberty/LibertyParser.cpp | unterminated string |
| JS-307 | src/liberty/LibertyParser.cpp | end of file inside '(...)' |
| JS-308 | src/liberty/LibertyParser.cpp | group ' … ' is not closed before end of file |
| JS-309 | src/liberty/LibertyParser.cpp | :0 … cannot read Liberty file |
| JS-310 | src/liberty/KitLibrary.cpp | top-level group is ' … ', expected 'library' |
| JS-311 | src/liberty/KitLibrary.cpp | no cell  …  in kit |
| JS-312 | src/liberty/KitLibrary.cpp | no delay arc  … -> …  in  |
| JS-313 | src/liberty/KitLibrary.cpp | library has no time_unit |
| JS-314 | src/liberty/KitLibrary.cpp | missing attribute  |
| JS-315 | src/liberty/KitLibrary.cpp | unsupported table variable  |
| JS-316 | src/liberty/KitLibrary.cpp | cannot read time_unit \" … \" |
| JS-317 | src/liberty/KitLibrary.cpp | library has no capacitive_load_unit(value, unit) |
| JS-318 | src/liberty/KitLibrary.cpp | cannot read capacitive_load_unit( … ,  … ) |
| JS-319 | src/liberty/KitLibrary.cpp |  is not a number: \" … \" |
| JS-320 | src/liberty/KitLibrary.cpp | voltage_map needs (name, value) |
| JS-321 | src/liberty/KitLibrary.cpp |  has no values |
| JS-322 | src/liberty/KitLibrary.cpp |  values do not match its indices |
| JS-323 | src/liberty/KitLibrary.cpp | arc  … -> …  has no cell_rise/cell_fall |
| JS-324 | src/liberty/LibertyParser.cpp | bad number in list \" … \" |
| JS-401 | src/deck/TimingProcedure.cpp | no function for output  |
| JS-402 | src/deck/TimingProcedure.cpp | arc  … -> …  is not sensitised by its side inputs |
| JS-403 | src/deck/TimingProcedure.cpp | no stimulus for timing_type  …  on  … -> |
| JS-404 | src/deck/TimingProcedure.cpp | cell has no timing arcs to characterise |
| JS-405 | src/deck/DeckWriter.cpp | timing deck supports one output, cell has  |
| JS-406 | src/deck/TimingProcedure.cpp | no output edge for  |
| JS-407 | src/deck/PulseStimulus.cpp | : input  …  changes more than twice |
| JS-420 | src/deck/ConstraintProcedure.cpp | no latch output: no setup, hold or pulse width to measure |
| JS-421 | src/deck/ConstraintProcedure.cpp | latch with an extra input  …  is not supported |
| JS-422 | src/deck/ConstraintProcedure.cpp |  |
| JS-501 | src/app/LatchReportCommand.cpp | cannot read report template |
| JS-502 | src/util/TemplateText.cpp | unterminated {{ slot |
| JS-503 | src/util/TemplateText.cpp | cannot read deck template |
| JS-504 | src/util/TemplateText.cpp | slot {{ … }} left unfilled |
| JS-505 | src/util/TemplateText.cpp | template has no slot {{ … }} |
| JS-601 | src/util/FileUtil.cpp | cannot write output:  |
| JS-602 | src/util/FileUtil.cpp | cannot create directory:  |
| JS-603 | src/util/FileUtil.cpp | output directory is not writable:  |
| JS-604 | src/util/FileUtil.cpp | write failed |
| JS-605 | src/util/FileUtil.cpp | cannot rename into place:  |
| JS-606 | src/util/FileUtil.cpp | not a directory |
| JS-607 | src/util/FileUtil.cpp | cannot read the working directory |
| JS-701 | src/sim/NgspiceRunner.cpp | ngspice … cannot start ngspice (is it on PATH?) |
| JS-702 | src/sim/NgspiceRunner.cpp | ngspice rejected the deck  … /deck.sp:  |
| JS-703 | src/sim/NgspiceRunner.cpp | deck  … /deck.sp stopped before its end (see ngspice.log) |
| JS-704 | src/sim/RunCache.cpp | cannot read model directory |
| JS-705 | src/sim/RunCache.cpp | cannot remove cache entry |
| JS-706 | src/sim/NgspiceRunner.cpp | ngspice … ngspice -v did not report a version (is ngspice on PATH?) |
| JS-707 | src/sim/NgspiceRunner.cpp | cannot run ngspice (is it on PATH?) |
| JS-708 | src/sim/NgspiceRunner.cpp | ngspice exited with status  …  on  … /deck.sp |
| JS-709 | src/sim/RunCache.cpp | / … cannot read model file |
| JS-710 | src/sim/RunCache.cpp | ngspice wrote no  …  in  |
| JS-711 | src/sim/RunCache.cpp | cannot move cache entry into place |
| JS-801 | src/sim/WrdataReader.cpp | cannot read ngspice result file |
| JS-802 | src/sim/WrdataReader.cpp | no column  |
| JS-803 | src/deck/CapacitanceProcedure.cpp | capacitance file has  …  rows, expected  |
| JS-804 | src/measure/Measurement.cpp | not a number: ' … ' |
| JS-805 | src/deck/FunctionDeck.cpp | function result has  …  samples |
| JS-806 | src/deck/ConstraintProcedure.cpp | constraint results have the wrong number of rows |
| JS-807 | src/deck/LeakageProcedure.cpp | leakage file has  …  rows, expected  |
| JS-808 | src/deck/TimingProcedure.cpp | result file has  …  rows, deck has  …  points |
| JS-809 | src/measure/Measurement.cpp | expected  …  fields |
| JS-810 | src/measure/Measurement.cpp | not a joulescale measurement CSV header |
| JS-811 | src/sim/WrdataReader.cpp | duplicate column  |
| JS-812 | src/sim/WrdataReader.cpp | expected  …  numbers, found  |
| JS-813 | src/sim/WrdataReader.cpp | not a number:  |
| JS-814 | src/sim/WrdataReader.cpp | empty result file |
| JS-815 | src/measure/Measurement.cpp | extrapolated is ' … ' at  …  C, which lies  … outside … inside …  -40..125 C |
| JS-901 | src/flow/FlowPaths.cpp | PDK_ROOT= … no sky130A process kit there (set PDK_ROOT) |
| JS-902 | src/liberty/KitLibrary.cpp | header has no  |
| JS-903 | src/liberty/KitLibrary.cpp | kit has no cell  |
| JS-904 | src/liberty/KitLibrary.cpp | no arcs |
| JS-905 | src/flow/Characteriser.cpp | not a latch: it has no setup or hold to measure |
| JS-906 | src/flow/Characteriser.cpp | no  …  table for  …  to take the grid from |
| JS-907 | src/liberty/KitLibrary.cpp |  |
| JS-908 | src/liberty/KitLibrary.cpp | no index grid for  |
| JS-909 | src/flow/FlowPaths.cpp | model library missing |
| JS-910 | src/flow/Characteriser.cpp | netlist =  …  and --netlist  …  both given |
| JS-911 | src/flow/Characteriser.cpp | cannot create the extraction folder |
| JS-950 | src/app/CharacteriseCommand.cpp | JS-950 %s: FAILED %s %s->%s %s at vdd=%g temp=%g slew=%g load=%g: %s\n |
| JS-951 | src/app/ConstraintsCommand.cpp | JS-951 %s: FAILED %s %s %s %s at vdd=%g temp=%g related=%g constrained=%g: %s\n |
| JS-1001 | src/liberty/LibertyWriter.cpp | corner  |
| JS-1002 | src/table/CellTables.cpp | no measurement rows for  |
| JS-1003 | src/table/CellTables.cpp | row measured at  …   …  V  …  C, the corner is  …   …  V  …  C |
| JS-1004 | src/table/CellTables.cpp | : no timing rows, so no index grid |
| JS-1005 | src/liberty/LibertyWriter.cpp |  leakage_power when \" … \" … measurement  |
| JS-1006 | src/liberty/LibertyWriter.cpp |  pin  … no capacitance measured for input pin |
| JS-1007 | src/liberty/LibertyWriter.cpp |  pin  …   … rise_capacitance … fall_capacitance … point input_net_transition  …  s, total_output_net_capacitance  |
| JS-1008 | src/liberty/LibertyWriter.cpp | cannot read leakage_power_unit \" … \" |
| JS-1009 | src/liberty/LibertyWriter.cpp | cannot read Liberty file |
| JS-1010 | src/liberty/LibertyWriter.cpp | isolation cell by name, but not one SLEEP/SLEEP_B enable, one data input and one output |
| JS-1011 | src/liberty/KitLibrary.cpp | kit_corner  … : no kit Liberty at  |
| JS-1012 | src/app/LibertyCommand.cpp | cell model of  … , asked for  |
| JS-1013 | src/app/LibertyCommand.cpp | cannot read measurement CSV |
| JS-1015 | src/liberty/LibertyWriter.cpp | kit Liberty header has no  |
| JS-1016 | src/liberty/LibertyWriter.cpp | kit Liberty has no operating_conditions |
| JS-1017 | src/liberty/LibertyWriter.cpp | latch enable/data are  … / … , expected  … / |
| JS-1018 | src/liberty/LibertyWriter.cpp | output  …  =  …  does not clamp when  |
| JS-1019 | src/liberty/LibertyWriter.cpp |   …   … point input_net_transition  …  s, total_output_net_capacitance  …  F: measurement  |
| JS-1020 | src/app/LibertyCommand.cpp | JS-1020 %s: note: %s\n |
| JS-1021 | src/liberty/LibertyWriter.cpp | no lu_table_template over input_net_transition x total_output_net_capacitance of size  … x …  (kit templates, and slew_refine/load_refine of the corner) |
| JS-1022 | src/liberty/LibertyWriter.cpp | not a per-cell Liberty written by joulescale liberty |
| JS-1023 | src/liberty/LibertyWriter.cpp | header differs from corner  …  with kit  …  (written for another corner or by another version) |
| JS-1024 | src/liberty/LibertyWriter.cpp | unterminated cell group |
| JS-1025 | src/liberty/LibertyWriter.cpp | cell  …  given twice |
| JS-1026 | src/liberty/LibertyWriter.cpp | unexpected text after the cell groups |
| JS-1027 | src/table/CellTables.cpp | row of cell  …  in the CSV of  |
| JS-1028 | src/table/CellTables.cpp | unknown table ' … ' |
| JS-1029 | src/table/CellTables.cpp | unit ' … ' for  … , expected ' … ' |
| JS-1030 | src/table/CellTables.cpp | timing_sense  …  in the CSV,  …  in the cell model |
| JS-1031 | src/table/CellTables.cpp | point measured twice: input_net_transition  …  s, total_output_net_capacitance  …  F |
| JS-1032 | src/table/CellTables.cpp | no rows for this table in the CSV |
| JS-1033 | src/table/CellTables.cpp | grid point not in the CSV: input_net_transition  …  s, total_output_net_capacitance  …  F |
| JS-1034 | src/table/CellTables.cpp | no rise_capacitance rows for input pin  |
| JS-1035 | src/table/CellTables.cpp | no fall_capacitance rows for input pin  |
| JS-1036 | src/table/CellTables.cpp |  ( …  leakage_power) … leakage state ' … ' measured twice |
| JS-1037 | src/table/CellTables.cpp |  ( … ) … no leakage_power rows |
| JS-1038 | src/table/CellTables.cpp |  ( …   … -> …   …   … ) … the CSV has an arc or pin the cell model does not have |
| JS-1040 | src/app/MergeCommand.cpp |  |
| JS-1101 | src/device/DeviceStudy.cpp | no points above V_T |
| JS-1102 | src/fit/AlphaPowerFit.cpp | alpha-power fit … singular system |
| JS-1103 | src/fit/AlphaPowerFit.cpp | alpha-power fit … malformed data |
| JS-1104 | src/fit/AlphaPowerFit.cpp | alpha-power fit … point at vgs= …  is not above V_T= …  or has no current |
| JS-1105 | src/fit/AlphaPowerFit.cpp | alpha-power fit … fewer than 3 points |
| JS-1106 | src/fit/AlphaPowerFit.cpp | alpha-power fit … empty V_T range |
| JS-1107 | src/fit/AlphaPowerFit.cpp | shared-exponent fit … singular system |
| JS-1110 | src/device/DeviceExtractor.cpp | no rising log(I_d) window above the current floor |
| JS-1111 | src/device/DeviceExtractor.cpp | DIBL needs a higher \|Vds\| than the low curve |
| JS-1112 | src/device/DeviceExtractor.cpp | too few points |
| JS-1113 | src/device/DeviceExtractor.cpp | no positive current at vgs= |
| JS-1114 | src/device/DeviceExtractor.cpp | current  …  A never reached |
| JS-1115 | src/device/DeviceExtractor.cpp | no current at the first gate voltage |
| JS-1116 | src/device/DeviceExtractor.cpp | transconductance has no interior maximum |
| JS-1120 | src/device/DeviceSweep.cpp | device grid … \|Vds\|= …  V is not a swept drain bias |
| JS-1121 | src/device/DeviceStudy.cpp | no device parameters at this size and temperature |
| JS-1122 | src/device/DeviceStudy.cpp | no device parameters at this size, temperature and VDD |
| JS-1123 | src/device/DeviceStudy.cpp | no curves at this size and temperature |
| JS-1124 | src/device/DeviceSweep.cpp | size of another model in the deck:  |
| JS-1125 | src/device/DeviceSweep.cpp | expected  …  rows, found  |
| JS-1126 | src/device/DeviceSweep.cpp | row  …  is not at vgs= …  vds= |
| JS-1130 | src/device/InvertingStage.cpp | inverter  … -> …  mixes transistor sizes or models |
| JS-1131 | src/device/VtcSweep.cpp | no level for side input  …  of stage  |
| JS-1132 | src/device/VtcSweep.cpp | voltage-transfer curve … Vout never crosses Vin |
| JS-1133 | src/device/VtcSweep.cpp | empty VTC grid |
| JS-1134 | src/device/VtcSweep.cpp | expected  …  rows, found  |
| JS-1135 | src/device/VtcSweep.cpp | row  …  is not at vdd= …  temp= |
| JS-1136 | src/device/VtcSweep.cpp | sweep at vdd= …  ended at  |
| JS-1201 | src/verify/LatchDirect.cpp | no latch output: nothing to check directly |
| JS-1202 | src/verify/LatchDirect.cpp | constraints … fewer than  …  ok  … setup … hold …  points with 5 % of the value >=  |
| JS-1203 | src/verify/LatchDirect.cpp | direct check result must have one row |
| JS-1204 | src/verify/LatchDirect.cpp | not a measured setup or hold point of  |
| JS-1205 | src/verify/LatchDirect.cpp | output level not measured |
| JS-1206 | src/verify/LatchDirect.cpp | the long-setup reference run did not capture the data |
| JS-1220 | src/table/CellTables.cpp | no constraint rows for  |
| JS-1221 | src/table/CellTables.cpp | row measured at  …   …  V  …  C, the corner is  …   …  V  …  C |
| JS-1222 | src/table/CellTables.cpp | unknown constraint table ' … ' |
| JS-1223 | src/table/CellTables.cpp | point measured twice: related_pin_transition  …  s, constrained_pin_transition  …  s |
| JS-1224 | src/table/CellTables.cpp |  ( … ) … constraint rows given for a cell without a latch |
| JS-1225 | src/measure/ConstraintRow.cpp | : … bad number ' … ' for  |
| JS-1226 | src/measure/ConstraintRow.cpp | : … not a constraints CSV (header differs from joulescale constraints') |
| JS-1227 | src/measure/ConstraintRow.cpp | : …  fields, expected 13 |
| JS-1228 | src/measure/ConstraintRow.cpp | : … unit ' … ', expected 's' |
| JS-1229 | src/measure/ConstraintRow.cpp | : … empty status |
| JS-1230 | src/liberty/LibertyWriter.cpp |   … -> …   …   … point  … : measurement  |
| JS-1231 | src/liberty/LibertyWriter.cpp | no lu_table_template over related_pin_transition …  …  x constrained_pin_transition …  of size  … x …  for  |
| JS-1232 | src/measure/ConstraintRow.cpp | empty constraints CSV |
| JS-1233 | src/table/CellTables.cpp | row of cell  …  in the constraints of  |
| JS-1234 | src/table/CellTables.cpp | unknown timing_type ' … ' |
| JS-1235 | src/table/CellTables.cpp | pin  …  related  … , the latch has  …  related  |
| JS-1236 | src/table/CellTables.cpp | grid point not in the CSV: related_pin_transition  …  s … , constrained_pin_transition  …  s |
| JS-1240 | src/app/LibertyCommand.cpp | cannot read constraints CSV |
| JS-1250 | src/app/LatchReportCommand.cpp | cannot read constraints CSV |
| JS-1251 | src/app/LatchReportCommand.cpp | kit has no  …   |
| JS-1301 | src/app/DirectCommand.cpp |  needs a positive integer, got ' … ' |
| JS-1302 | src/app/DirectCommand.cpp | one --lib per --corner is required |
| JS-1303 | src/verify/DirectDeck.cpp | arc  …  has no edge |
| JS-1304 | src/verify/DirectAgreement.cpp | no Liberty file there |
| JS-1305 | src/verify/DirectAgreement.cpp | no Liberty file there |
| JS-1306 | src/verify/DirectDeck.cpp | direct validation needs one vdd and one temperature |
| JS-1307 | src/verify/DirectDeck.cpp | empty result column |
| JS-1308 | src/verify/DirectAgreement.cpp | empty chain |
| JS-1309 | src/verify/DirectPoints.cpp | direct points … grid needs at least two values per axis |
| JS-1310 | src/verify/StaSession.cpp | cannot read Tcl template |
| JS-1311 | src/verify/StaSession.cpp | OpenSTA:  …  ( … /sta.log) |
| JS-1312 | src/verify/StaSession.cpp | OpenSTA stopped before the end of  … /script.tcl (see sta.log) |
| JS-1313 | src/verify/StaDelay.cpp | not a number in OpenSTA output: ' … ' |
| JS-1314 | src/verify/DirectDeck.cpp | arc  …  leaves input  …  open |
| JS-1315 | src/verify/DirectDeck.cpp | a chain needs at least two stages |
| JS-1316 | src/verify/DirectDeck.cpp | pin  …  of  …  is neither on the path nor tied |
| JS-1317 | src/verify/DirectPoints.cpp | no function for output  |
| JS-1318 | src/verify/DirectPoints.cpp | no direct stimulus for  …  arc  …  ->  |
| JS-1319 | src/verify/DirectPoints.cpp | direct points … no off-grid value found in 1000 draws |
| JS-1320 | src/app/DirectCommand.cpp | JS-1320 %s: %s %s at slew=%g load=%g: %s%s\n …  …  ( … :  … ) |
| JS-1321 | src/verify/StaDelay.cpp | pin  …  of  …  is neither on the path nor tied |
| JS-1322 | src/verify/StaDelay.cpp | report_dcalc … bad point index  |
| JS-1323 | src/verify/StaDelay.cpp | /sta.log … expected a rise and a fall path report |
| JS-1324 | src/verify/StaSession.cpp | cannot run sta (is OpenSTA on PATH?) |
| JS-1401 | src/verify/KitAgreement.cpp |   … row at vdd= …  temp= …  but the kit Liberty  …  is at vdd= …  temp= |
| JS-1402 | src/verify/KitAgreement.cpp | <no kit corner> … no measured rise/fall balance bound for this kit PVT point |
| JS-1432 | src/app/KitCompareCommand.cpp | cannot read |
| JS-1433 | src/app/KitCompareCommand.cpp | --corners and --cells are required |
| JS-1435 | src/app/KitCompareCommand.cpp | --section takes extracted |
| JS-1436 | src/app/KitCompareCommand.cpp | --limit takes a fraction between 0 and 1 |
| JS-1440 | src/app/KitCompareCommand.cpp | JS-1440 %s: missing CSV\n |
| JS-1441 | src/app/KitCompareCommand.cpp | JS-1441 %s\n |
| JS-1442 | src/app/KitCompareCommand.cpp | JS-1442 %zu rows not compared (no kit point or kit value <= 0), listed in %s\n … no report (--report) |
| JS-1443 | src/app/KitCompareCommand.cpp | JS-1443 %s %s %s->%s: %s imbalance %s exceeds %s\n |
| JS-1444 | src/app/KitCompareCommand.cpp | JS-1444 overall median \|delay error\| %s exceeds %s\n |
| JS-1447 | src/app/KitCompareCommand.cpp | JS-1447 %s: missing CSV\n |
| JS-1448 | src/app/KitCompareCommand.cpp | JS-1448 %s\n |
| JS-2000 | src/liberty/LibertyLibrary.cpp | cannot read Liberty file |
| JS-2001 | src/liberty/LibertyLibrary.cpp |  has  …  values for  …  grid points |
| JS-2002 | src/liberty/LibertyLibrary.cpp |  uses unknown template ' … ' |
| JS-2003 | src/liberty/LibertyLibrary.cpp | time_unit ' … ' not understood |
| JS-2004 | src/liberty/LibertyLibrary.cpp | capacitive_load_unit needs a number and a unit |
| JS-2005 | src/liberty/LibertyLibrary.cpp | capacitive_load_unit ' … ' not understood |
| JS-2006 | src/liberty/LibertyLibrary.cpp | table lookup … no value given for  |
| JS-2007 | src/liberty/LibertyLibrary.cpp |  has no index_ |
| JS-2008 | src/liberty/LibertyLibrary.cpp |  has no values |
| JS-2009 | src/liberty/LibertyLibrary.cpp | not a Liberty library |
| JS-2010 | src/liberty/LibertyFunction.cpp | function \" … \":  …  at character  |
| JS-2011 | src/liberty/LibertyFunction.cpp | function \" … \" … no level for  |
| JS-2012 | src/liberty/LibertyFunction.cpp | function … empty function |
| JS-2020 | src/verilog/VerilogModelWriter.cpp | no cell  …  in the library |
| JS-2021 | src/verilog/VerilogModelWriter.cpp | latch group needs IQ, data_in and enable |
| JS-2022 | src/verilog/VerilogModelWriter.cpp |  lacks cell_rise or cell_fall |
| JS-2023 | src/verilog/VerilogModelWriter.cpp |   …   …  to  …  is negative without its pair |
| JS-2024 | src/verilog/VerilogModelWriter.cpp | output without a function |
| JS-2030 | src/sdf/GateNetlist.cpp | cannot read netlist |
| JS-2031 | src/sdf/GateNetlist.cpp |  |
| JS-2032 | src/sdf/GateNetlist.cpp |  |
| JS-2033 | src/sdf/GateNetlist.cpp | : … unterminated comment |
| JS-2034 | src/sdf/GateNetlist.cpp | bare number ' … ' as a net |
| JS-2035 | src/sdf/GateNetlist.cpp | constant ' … ' not supported |
| JS-2036 | src/sdf/GateNetlist.cpp | constant ' … ' has x/z or a bad digit |
| JS-2037 | src/sdf/GateNetlist.cpp | assign ties 1'b0 to 1'b1 |
| JS-2040 | src/sdf/SdfWriter.cpp | / … cell  …  is not in  |
| JS-2041 | src/sdf/SdfWriter.cpp | combinational loop (or an undriven cycle) through  |
| JS-2042 | src/sdf/SdfWriter.cpp | / …  has no pin  |
| JS-2043 | src/sdf/SdfWriter.cpp | / … net  …  has more than one driver |
| JS-2044 | src/sdf/SdfWriter.cpp | no cell/transition table for this edge |
| JS-2045 | src/sdf/SdfReader.cpp | cannot read SDF file |
| JS-2046 | src/sdf/SdfReader.cpp | : |
| JS-2047 | src/sdf/SdfReader.cpp | expected a value in parentheses |
| JS-2048 | src/sdf/SdfReader.cpp | not a number:  |
| JS-2049 | src/sdf/SdfReader.cpp | bad triple  |
| JS-2050 | src/sdf/SdfReader.cpp | not an SDF DELAYFILE |
| JS-2060 | src/verify/RingOscillator.cpp | ring … the ring needs an even number of inverters, at least 4 (got  … ) |
| JS-2061 | src/verify/RingOscillator.cpp | the ring did not give  …  periods:  …  ( … ) |
| JS-2062 | src/verify/RingOscillator.cpp | the ring runs at one vdd and one temperature |
| JS-2063 | src/verify/RingOscillator.cpp | cannot find Liberty file |
| JS-2064 | src/verify/RingOscillator.cpp | /sta.log … expected a rise and a fall loop path |
| JS-2065 | src/verify/RingOscillator.cpp | /sta.log … loop path has  …  stages, expected  |
| JS-2066 | src/verify/RingOscillator.cpp | pin  …  is not on the ring |
| JS-2070 | src/verify/SdfCheck.cpp | no such file |
| JS-2071 | src/verify/SdfCheck.cpp | /iverilog.log … iverilog failed (is it on PATH?):  |
| JS-2072 | src/verify/SdfCheck.cpp | / … non-unate arc on the clock path |
| JS-2073 | src/verify/SdfCheck.cpp | cannot read netlist |
| JS-2074 | src/verify/SdfCheck.cpp | /sta.log … expected a rising and a falling path to  |
| JS-2075 | src/verify/SdfCheck.cpp | /sta.log … unknown instance  |
| JS-2076 | src/verify/SdfCheck.cpp | /sta.log … no IOPATH of ours into  …  from net  |
| JS-2077 | src/verify/SdfCheck.cpp | / … cell  …  is not in  |
| JS-2078 | src/verify/SdfCheck.cpp | / … no IOPATH  … -> |
| JS-2079 | src/verify/SdfCheck.cpp | no latch enable is clocked from port  |
| JS-2080 | src/verify/SdfCheck.cpp | cannot read netlist |
| JS-2081 | src/verify/SdfCheck.cpp | cannot read netlist |
| JS-2083 | src/app/SdfCheckCommand.cpp | not what joulescale sdf writes for this netlist, Liberty and options |
| JS-2084 | src/verify/SdfCheck.cpp | /vvp.log … vvp failed:  |
| JS-2085 | src/app/SdfCheckCommand.cpp | not what joulescale sdf --delays-only writes for these inputs |
| JS-2101 | src/extract/LayoutExtractor.cpp | no layout  …  in the kit |
| JS-2102 | src/extract/LayoutExtractor.cpp | cannot run magic (is Magic on PATH?) |
| JS-2103 | src/extract/LayoutExtractor.cpp | Magic stopped before writing the netlists (see  … /magic.log) |
| JS-2104 | src/extract/LayoutExtractor.cpp | cannot run netgen (is Netgen on PATH?) |
| JS-2105 | src/extract/LayoutExtractor.cpp | extracted layout does not match  … :  …  ( … ) |
| JS-2106 | src/extract/LayoutExtractor.cpp | the extracted pins differ from the kit subckt's pins |
| JS-2107 | src/extract/LayoutExtractor.cpp | its transistors differ from the LVS-checked netlist's |
| JS-2108 | src/extract/LayoutExtractor.cpp | Netgen wrote no report (see  … /netgen.log) |
| JS-2109 | src/extract/LayoutExtractor.cpp | cannot read the extracted netlist |
| JS-2110 | src/extract/LayoutExtractor.cpp | cannot read the Magic script template |
| JS-2112 | src/app/KitCompareCommand.cpp | JS-2112 %s: %s\n |
| JS-2200 | src/device/McVtcDeck.cpp | Monte Carlo V_M needs a plain inverter |
| JS-2202 | src/app/McVmPart.cpp | monte-carlo vm … no plain inverting stage among the lab cells |
| JS-2203 | src/device/McVtcDeck.cpp | empty Monte Carlo grid |
| JS-2204 | src/device/McVtcDeck.cpp | no level for side input  |
| JS-2206 | src/device/McVtcDeck.cpp | expected  …  rows, found  |
| JS-2220 | src/verify/McSpreadDeck.cpp | spread deck … no cell or no configuration |
| JS-2221 | src/verify/McSpreadDeck.cpp | expected 1 row, found  |
| JS-2222 | src/app/McSpreadPart.cpp | kit grid without slews or loads |
| JS-2223 | src/verify/McSpreadDeck.cpp | leakage state  … arc  …  leaves input  …  open |
| JS-2224 | src/verify/McSpreadDeck.cpp | empty column  |
| JS-2230 | src/liberty/OcvSigmaWriter.cpp | no sigma/mu for  …  of  …  ->  |
| JS-2231 | src/liberty/OcvSigmaWriter.cpp |   …  group never closes |
| JS-2232 | src/liberty/OcvSigmaWriter.cpp |   …  without index_1, index_2 or a known template |
| JS-2233 | src/liberty/OcvSigmaWriter.cpp | liberty … no library group |
| JS-2241 | src/app/McPocvPart.cpp | a rise or fall path is missing |
| JS-2242 | src/app/McPocvPart.cpp | no lab Liberty there (run make lab first) |
| JS-2243 | src/app/McPocvPart.cpp | the POCV part is for the lab-nominal corner |
| JS-2301 | src/flow/SlewPart.cpp | --part  … expected K/N with whole numbers 1 <= K <= N |
| JS-2302 | src/flow/SlewPart.cpp | --part  … part K is past the number of parts N |
| JS-2303 | src/flow/SlewPart.cpp | the grid has only  …  slew rows: this part would hold none (use fewer parts) |
| JS-2304 | src/app/JoinCommand.cpp | --out is required |
| JS-2305 | src/app/JoinCommand.cpp | no part CSV files |
| JS-2306 | src/app/JoinCommand.cpp | not a part file (NAME.part-K-of-N.csv) |
| JS-2307 | src/app/JoinCommand.cpp | is not a part of  |
| JS-2308 | src/app/JoinCommand.cpp | part  …  of  …  does not belong to a split in  |
| JS-2309 | src/app/JoinCommand.cpp | part  …  given twice |
| JS-2310 | src/app/JoinCommand.cpp | cannot read part CSV |
| JS-2311 | src/app/JoinCommand.cpp | cannot read the part's cell model |
| JS-2312 | src/app/JoinCommand.cpp | cell model differs from  |
| JS-2313 | src/app/JoinCommand.cpp |  of  …  parts given |
| JS-2314 | src/app/JoinCommand.cpp | leakage rows in  |
| JS-2315 | src/app/JoinCommand.cpp | JS-2315 %s: %zu rows failed in their parts (named by characterise)\n |
| JS-2316 | src/app/JoinCommand.cpp | JS-2316 %s: %zu constraint rows failed in their parts (named by constraints)\n |
| JS-2400 | src/corner/VtGrid.cpp | cannot read grid file |
| JS-2401 | src/corner/VtGrid.cpp | expected a section '[band NAME]' |
| JS-2402 | src/corner/VtGrid.cpp | band ' … ' given twice |
| JS-2403 | src/corner/VtGrid.cpp | a band takes its name from its section header, not 'name =' |
| JS-2404 | src/corner/VtGrid.cpp | missing field 'name' |
| JS-2405 | src/corner/VtGrid.cpp | no '[band NAME]' section: a grid needs at least one band |
| JS-2406 | src/corner/VtGrid.cpp | no band of grid  …  holds VDD  …  V |
| JS-2407 | src/corner/VtGrid.cpp | grid  …  has no point  |
| JS-2408 | src/corner/VtGrid.cpp | : … VDD  …  V is in more than one band (or twice in band ' … ') |
| JS-2409 | src/corner/VtGrid.cpp | : … a grid band sweeps VDD only: no rail with several voltages |
| JS-2410 | src/app/GridCommand.cpp | --grid is required |
| JS-2411 | src/app/GridCommand.cpp | give one of --plan DIR and --list bands\|points |
| JS-2412 | src/app/GridCommand.cpp | --list takes bands or points, not ' … ' |
| JS-2413 | src/app/LibertyCommand.cpp | corner  …  has no point  |
| JS-2420 | src/verify/InversionSearch.cpp | no kit index grid to take the reference point from |
| JS-2421 | src/verify/InversionSearch.cpp | fewer than two grid VDDs have  … 's reference point ( …  s,  …  F) inside their table |
| JS-2422 | src/verify/InversionSearch.cpp | the grid has no temperature pair to compare |
| JS-2430 | src/app/InversionCommand.cpp | --jobs takes 1..64 |
| JS-2431 | src/app/InversionCommand.cpp |  |
| JS-2432 | src/app/InversionCommand.cpp | --grid, --libs and --out are required |
| JS-2433 | src/app/InversionCommand.cpp | --cells is required |
| JS-2440 | src/app/DatasheetCommand.cpp | --cell, --grid, --results, --inversion and --out are required |
| JS-2441 | src/app/DatasheetCommand.cpp | no measurement CSV for band  …  (make grid) |
| JS-2442 | src/app/DatasheetCommand.cpp | no kit index grid for the reference point |
| JS-2443 | src/app/DatasheetCommand.cpp | no inversion CSV (make inversion) |
| JS-2444 | src/app/DatasheetCommand.cpp | not an inversion CSV (expected the header of `joulescale inversion`) |
| JS-2445 | src/app/DatasheetCommand.cpp | scripts/plot.py --datasheet failed ( … ): no Markdown written |
| JS-2446 | src/app/DatasheetCommand.cpp | cannot run python3 (is it on PATH?): no Markdown written |
| JS-2447 | src/app/DatasheetCommand.cpp | matplotlib cannot be imported by python3 (`make setup` installs it): no Markdown written |
| JS-2450 | src/app/GridDirectCommand.cpp | --grid, --libs and --cells are required |
| JS-2451 | src/app/GridDirectCommand.cpp | --points takes 1..1000 and --jobs 1..64 |
| JS-2452 | src/app/GridDirectCommand.cpp | JS-2452 %s: drawn point %s has no Liberty\n |
| JS-2470 | src/verify/DirectModelCards.cpp | no .lib section ' … ' |
| JS-2471 | src/verify/DirectModelCards.cpp | model library unreadable |
| JS-3000 | src/corner/IndexAxes.cpp | cannot read the axes file (make choose-grid writes it) |
| JS-3001 | src/corner/IndexAxes.cpp | ' … ' is not a number |
| JS-3002 | src/corner/IndexAxes.cpp | ' … ' needs  …  value(s) |
| JS-3003 | src/corner/IndexAxes.cpp | ' … ' before any 'cell' line |
| JS-3004 | src/corner/IndexAxes.cpp |  must rise strictly |
| JS-3005 | src/corner/IndexAxes.cpp | : positive values, at most  |
| JS-3006 | src/corner/IndexAxes.cpp | unknown key ' … ' |
| JS-3007 | src/corner/IndexAxes.cpp |  has no slews or loads line |
| JS-3008 | src/corner/IndexAxes.cpp | a corner far from the kit needs a measured slew span first |
| JS-3009 | src/corner/IndexAxes.cpp | unknown held-back term ' … ' |
| JS-3010 | src/table/GridChoice.cpp |   … -> …   … point slew  …  s, load  …  F: measurement  |
| JS-3011 | src/app/ChooseGridCommand.cpp | choose-grid takes a corner of one (VDD, T) point |
| JS-3012 | src/app/ChooseGridCommand.cpp | point  …  is not on the dense axis |
| JS-3013 | src/app/ChooseGridCommand.cpp |   … -> …   …  at slew  …  s load  …  F:  |
| JS-3020 | src/verify/AxisCoverage.cpp | no cell  |
| JS-3021 | src/verify/AxisCoverage.cpp | no pin  …  of  |
| JS-3200 | src/corner/Corner.cpp | models must be continuous or discrete, not ' … ' |
| JS-3201 | src/flow/Characteriser.cpp | models = discrete, but the kit has no such model library |
| JS-3202 | src/device/JunctionDeck.cpp |   … extracted card has no  |
| JS-3203 | src/device/JunctionDeck.cpp | no extracted transistor has a terminal on  |
| JS-3204 | src/device/JunctionDeck.cpp | expected  …  rows, found  |
| JS-3205 | src/device/JunctionDeck.cpp | row  …  is not at  …  C |
| JS-3206 | src/app/JunctionCommand.cpp | cannot read the report to add the junction section to |
| JS-3207 | src/app/JunctionCommand.cpp | no plain inverter stage to compare |
| JS-3300 | src/flow/Characteriser.cpp | no default_max_transition in the header for a cell without arcs |
| JS-3301 | src/verify/LevelShifterMinimum.cpp | not a level shifter: no LOWLVPWR or VPWRIN pin |
| JS-3302 | src/verify/LevelShifterMinimum.cpp | the search drives one input and watches one output |
| JS-3303 | src/verify/LevelShifterMinimum.cpp | no temperature to search at |
| JS-3304 | src/verify/LevelShifterMinimum.cpp | / …  rows,  …  temperatures asked |
| JS-3305 | src/app/KitCellsCommand.cpp | cannot read |
| JS-3306 | src/app/KitCellsCommand.cpp | no column  …  (not a kit-errors.csv) |
| JS-3307 | src/app/KitCellsCommand.cpp | : … row has  …  fields, the header  |
| JS-3308 | src/app/KitCellsCommand.cpp | : … error ' … ' is not a number |
| JS-3309 | src/app/KitCellsCommand.cpp | JS-3309 %s: no delay point compared with the kit (missing CSVs?)\n |
| JS-3400 | src/deck/PowerProcedure.cpp | input pin power supports one output, cell has  |
| JS-3401 | src/deck/PowerProcedure.cpp | input power probe  …  changes the output |
| JS-3402 | src/deck/PowerProcedure.cpp | input power file has  …  rows, expected  |
| JS-3403 | src/table/PowerTables.cpp | point measured twice: input_net_transition  …  s, total_output_net_capacitance  …  F |
| JS-3404 | src/table/PowerTables.cpp |  ( …   …   … ) … grid point not in the CSV: input_net_transition  …  s … , total_output_net_capacitance  |
| JS-3405 | src/table/PowerTables.cpp |  ( …   … -> … ) … the CSV has power rows, but none for this arc |
| JS-3406 | src/table/PowerTables.cpp |  ( …   … -> …   … ) … power row of an arc the cell model does not have |
| JS-3407 | src/table/PowerTables.cpp | point off the delay grid: input_net_transition  …  s, total_output_net_capacitance  …  F |
| JS-3408 | src/liberty/InternalPowerWriter.cpp |   … point input_net_transition  …  s … , total_output_net_capacitance  …  F |
| JS-3409 | src/liberty/InternalPowerWriter.cpp | no power_lut_template over input_transition_time …  …  x total_output_net_capacitance …  of size  … x |
| JS-3410 | src/liberty/KitLibrary.cpp | library has no voltage_unit |
| JS-3411 | src/liberty/KitLibrary.cpp | cannot read voltage_unit \" … \" |
| JS-3412 | src/verify/PowerPlayback.cpp | no cell  |
| JS-3413 | src/verify/PowerPlayback.cpp |  has no pin  |
| JS-3414 | src/verify/PowerPlayback.cpp |   …   … : no power_lut_template |
| JS-3415 | src/verify/PowerPlayback.cpp |  pin  … : no internal_power  …  of the input …  related to  …  when \" … \" |
| JS-3416 | src/verify/PowerPlayback.cpp | cannot read voltage_unit \" … \" |
| JS-3417 | src/verify/PowerPlayback.cpp | power playback takes one-edge (combinational) arcs, not  |
| JS-3418 | src/verify/PowerPlayback.cpp | cannot read Liberty file |
| JS-3419 | src/verify/StaPower.cpp | report_power printed no Total line |
| JS-3420 | src/app/PowerKitCommand.cpp | JS-3420 %s: no CSV (characterise the cell at this corner first)\n |
| JS-3421 | src/verify/PowerPlayback.cpp |   … : no index_ |
| JS-3422 | src/verify/PowerPlayback.cpp |   … : no values |
| JS-3423 | src/verify/PowerPlayback.cpp | when \" … \": ' … ' is not a pin of the cell or its negation (only a conjunction A&!B is read) |
| JS-3424 | src/verify/PowerPlayback.cpp | : no leakage_power when \" … \" |
| JS-3425 | src/verify/PowerPlayback.cpp | cannot read leakage_power_unit \" … \" |
| JS-3426 | src/verify/PowerPlayback.cpp | when \" … \" names  …  twice |
| JS-3427 | src/verify/PowerPlayback.cpp | names output  … , which holds no state to set up |
| JS-3428 | src/verify/PowerPlayback.cpp | names the measured pin  |
| JS-3429 | src/verify/PowerPlayback.cpp | does not name input  … : the state is not set |
| JS-3430 | src/verify/PowerPlayback.cpp |  leakage_power when \" … \": value \" … \" is not a number |
| JS-3500 | src/corner/Corner.cpp |  takes ascending kit index positions from 0:  |
| JS-3521 | src/liberty/VtModelLiberty.cpp |   … : the model gives no value at slew  …  s, load  …  F |
| JS-3522 | src/liberty/VtModelLiberty.cpp |   …   … : no measured point reaches  …  V,  …  C |
| JS-3530 | src/fit/CubicSpline.cpp | cubic spline … no knots |
| JS-3531 | src/corner/VtPlan.cpp | cannot read the V/T plan |
| JS-3532 | src/corner/VtPlan.cpp | ' … ' is not a number |
| JS-3533 | src/corner/VtPlan.cpp |   …  is a fit value …  lies outside the fit values |
| JS-3534 | src/fit/SlewReference.cpp | the probe has no timing row at  |
| JS-3535 | src/fit/SlewReference.cpp | not a slew-reference CSV (header vdd,temp,switches,edge,slew_scale,why) |
| JS-3536 | src/fit/SlewReference.cpp | outside the fit points where the cell switches |
| JS-3537 | src/app/VtPlanCommand.cpp | no probe CSV (make vt-probe: joulescale characterise on DIR/probe/<T>.corner) |
| JS-3538 | src/fit/StageFit.cpp | device law fit … fewer samples than parameters |
| JS-3539 | src/fit/VtModelFit.cpp | a fit row at  …  (slew  … ) is not on the plan's index: the CSV was measured with another plan |
| JS-3540 | src/fit/VtModel.cpp | ' … ' is not a number |
| JS-3541 | src/fit/VtModel.cpp | cannot read the V/T model file |
| JS-3542 | src/verify/VtHeldOut.cpp | no fit temperature switches at  …  V: no slew scale to check with |
| JS-3543 | src/app/VtModelCommand.cpp | no  …  in the cell to take the device law from |
| JS-3544 | src/app/VtModelCommand.cpp | /slew-reference.csv … no slew reference (make vt-data runs the probe and the plan) |
| JS-3545 | src/app/VtModelCommand.cpp | no fit-point CSV (make vt-data) |
| JS-3546 | src/app/VtModelCommand.cpp | no cell model beside the fit-point CSV |
| JS-3550 | src/fit/CubicSpline.cpp | cubic spline … knots not strictly ascending |
| JS-3551 | src/corner/VtPlan.cpp |  must ascend:  |
| JS-3552 | src/corner/VtPlan.cpp | expected 'key = value' |
| JS-3553 | src/corner/VtPlan.cpp | no value for ' … ' |
| JS-3554 | src/corner/VtPlan.cpp | ' … ' given twice (first on line  … ) |
| JS-3555 | src/corner/VtPlan.cpp |  |
| JS-3556 | src/corner/VtPlan.cpp | procedures must include timing |
| JS-3557 | src/corner/VtPlan.cpp | window_tries takes one whole count, 1..20 |
| JS-3558 | src/corner/VtPlan.cpp |  takes one number |
| JS-3559 | src/corner/VtPlan.cpp | unknown key ' … ' |
| JS-3560 | src/corner/VtPlan.cpp | missing field ' … ' |
| JS-3561 | src/corner/VtPlan.cpp | fit_vdd … fit_vdd out of 0..2 V:  |
| JS-3562 | src/corner/VtPlan.cpp | reference_vdd … the reference point must be a fit point |
| JS-3563 | src/fit/SlewReference.cpp | the reference point  …  did not switch in the probe |
| JS-3564 | src/fit/SlewReference.cpp | : … expected 6 fields |
| JS-3565 | src/fit/SlewReference.cpp | : … a switching point needs a positive edge and scale |
| JS-3566 | src/fit/VtModelFit.cpp | no complete measured table at any fit point |
| JS-3567 | src/fit/VtModel.cpp | begin_cell_model without end_cell_model |
| JS-3568 | src/fit/VtModel.cpp |  needs  …  fields |
| JS-3569 | src/fit/VtModel.cpp | thresholds needs 7 numbers |
| JS-3570 | src/fit/VtModel.cpp | : wrong parameter count |
| JS-3571 | src/fit/VtModel.cpp | a chain has 1 to  …  stages |
| JS-3572 | src/fit/VtModel.cpp | chain: wrong parameter count |
| JS-3573 | src/fit/VtModel.cpp | chain: one node capacitance per stage before the last |
| JS-3574 | src/fit/VtModel.cpp | measured: no such table or point |
| JS-3575 | src/fit/VtModel.cpp | measured: wrong entry count |
| JS-3576 | src/fit/VtModel.cpp | excluded: no such table |
| JS-3577 | src/fit/VtModel.cpp | side: wrong value count |
| JS-3578 | src/fit/VtModel.cpp | unknown record ' … ' |
| JS-3579 | src/fit/VtModel.cpp | incomplete model file (cell, fit points, kit axes and chains are required) |
| JS-3580 | src/fit/VtModel.cpp | table  …  names a chain or partner that is not there |
| JS-3581 | src/fit/VtModel.cpp | chain: a stage's node capacitance must be positive |
| JS-3582 | src/corner/VtPlan.cpp | held_out_vdd … held-out VDD  …  is a selection VDD |
| JS-3583 | src/corner/VtPlan.cpp | held_out_temperature … held-out temperature  …  is a selection temperature |
| JS-3584 | src/fit/VtModel.cpp | no design ' … ' (stage, stage+correction, stage+correction+blend, interpolation) |
| JS-3585 | src/liberty/VtModelLiberty.cpp | no design chosen: `joulescale vt-model` chooses it on the plan's selection points  … (a --fit-only model has none) |
| JS-3586 | src/verify/VtModelReport.cpp | no design chosen for the report (its selection points) |
| JS-3587 | src/app/VtModelCommand.cpp | no selection point of  …  switched: no design can be chosen |
| JS-3600 | src/corner/LeftOut.cpp | cannot read the list of what is left out |
| JS-3601 | src/corner/LeftOut.cpp | a row needs an item, a gate and a measured error |
| JS-3602 | src/corner/LeftOut.cpp | unknown product ' … ' (liberty, vt-model, pocv) |
| JS-3603 | src/corner/LeftOut.cpp | `liberty` takes CORNER, CORNER CELL or CORNER CELL RELATED PIN, got ' … ' |
| JS-3604 | src/corner/LeftOut.cpp | no V/T region ' … ' (below-0p5v, 0p5-1p0v, above-1p0v) |
| JS-3605 | src/corner/LeftOut.cpp | the Left out table starts with \| item \| gate \| measured \| ... |
| JS-3606 | src/corner/LeftOut.cpp | empty item |
| JS-3607 | src/corner/LeftOut.cpp | `vt-model` takes CELL REGION, got ' … ' |
| JS-3608 | src/corner/LeftOut.cpp | `pocv` takes CORNER, got ' … ' |
| JS-3610 | src/app/LibertyCommand.cpp | JS-3610 %s %s: left out, not written: %s\n |
| JS-3611 | src/app/LibertyCommand.cpp | JS-3611 %s: %s\n |
| JS-3612 | src/liberty/LibertyWriter.cpp | holds arc  … , which is left out at  …  (reports/unmet.md): write it again with joulescale liberty |
| JS-3613 | src/liberty/LibertyWriter.cpp | every cell is left out at this corner (reports/unmet.md): no library to merge |
| JS-3614 | src/app/MergeCommand.cpp | JS-3614 %s: note: %s\n |
| JS-3615 | src/corner/LeftOut.cpp | the item is not in backquotes:  |
| JS-3616 | src/corner/LeftOut.cpp | the gate is not a backquoted figure id:  |
| JS-3617 | src/corner/LeftOut.cpp | no measured error |
| JS-3620 | src/verify/RingOscillator.cpp | no  …  in its --lib files ( … ) |
| JS-3621 | src/verify/RingOscillator.cpp |  has no loop arc A -> Y with rise and fall delay and transition in  |
| JS-3622 | src/app/RingCommand.cpp | corner  …  is given twice (one gate per corner) |
| JS-3623 | src/app/RingCommand.cpp | JS-3623 ring gate missed (bound 10 %%): %s\n |
| JS-3624 | src/app/RingCommand.cpp | JS-3624 ring: no corner ran (every one has a ring cell or arc left out)\n |
| JS-3625 | src/app/McPocvPart.cpp | monte-carlo pocv … the chain check needs a rise and a fall edge, got [ … ] |
| JS-3626 | src/app/McPocvPart.cpp | cannot remove the older POCV library:  |
| JS-3640 | src/app/DirectCommand.cpp | JS-3640 direct: no arc was checked (every cell left out or not in its library)\n |
| JS-3641 | src/app/DirectCommand.cpp | JS-3641 gate missed: %s\n |
| JS-3642 | src/app/GridDirectCommand.cpp | JS-3642 gate missed: %s\n |
| JS-3643 | src/app/GridDirectCommand.cpp | JS-3643 %s: no arc was checked\n |
| JS-3644 | src/app/DirectCommand.cpp | JS-3644 %s: no judged point at this corner\n |
| JS-3645 | src/verify/KitAgreement.cpp | no corner file for a compared point's corner |
| JS-3646 | src/app/KitCompareCommand.cpp | JS-3646 gate missed: %s\n |
| JS-3647 | src/app/KitCellsCommand.cpp | JS-3647 %s missed: %s\n |
| JS-3660 | src/liberty/VtModelLiberty.cpp |  at  …  V … left out, not written:  |
