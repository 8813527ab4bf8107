# Messages

Every numbered message of joulescale, one number per message. Generated from the
source by `tclsh scripts/find_messages.tcl > docs/messages.md` (`make messages`); do not
edit by hand. JS-1 to JS-99 are command-line errors (exit 2); other errors exit 1; the
text shows the message's literal parts, `…` where a value is inserted.

| number | where | message |
|---|---|---|
| JS-3 | src/app/Command.cpp:34 | JS-3 command line: unknown command '%s' (joulescale --help lists them)\n |
| JS-10 | src/app/CharacteriseCommand.cpp:48 | --cell is required |
| JS-11 | src/app/CharacteriseCommand.cpp:49 | --corner and --out are required |
| JS-12 | src/app/ConstraintsCommand.cpp:41 | --cell is required |
| JS-13 | src/app/ConstraintsCommand.cpp:42 | --corner and --out are required |
| JS-14 | src/app/ArcsCommand.cpp:34 | --cell is required |
| JS-15 | src/app/LibertyCommand.cpp:98 | --corner and --out are required |
| JS-16 | src/app/LibertyCommand.cpp:99 | --cell and --csv are required |
| JS-17 | src/app/MergeCommand.cpp:35 | --corner and --out are required |
| JS-18 | src/app/MergeCommand.cpp:36 | no input Liberty files |
| JS-19 | src/app/StudyArgs.h:27 |  needs --out DIR |
| JS-20 | src/app/LatchReportCommand.cpp:60 | latch-report needs --constraints and --out |
| JS-21 | src/app/RingCommand.cpp:44 | --lib follows its --corner |
| JS-22 | src/app/RingCommand.cpp:47 | --label follows its --corner |
| JS-23 | src/app/RingCommand.cpp:50 | --stand-in follows its --corner |
| JS-24 | src/app/RingCommand.cpp:56 | --inverters needs an integer |
| JS-25 | src/app/RingCommand.cpp:67 | at least one --corner with its --lib |
| JS-26 | src/app/RingCommand.cpp:69 | corner  …  has no --lib |
| JS-27 | src/app/SdfCheckCommand.cpp:38 |  needs a non-negative number, not ' … ' |
| JS-28 | src/app/SdfCheckCommand.cpp:56 | --netlist, --lib, --sdf, --sdf-delays, --clock, --to and --work are required |
| JS-29 | src/app/SdfCommand.cpp:38 |  needs a non-negative number, not ' … ' |
| JS-30 | src/app/SdfCommand.cpp:50 | --digits needs an integer 1..9 |
| JS-31 | src/app/SdfCommand.cpp:57 | --netlist, --lib and --out are required |
| JS-32 | src/app/VerilogCommand.cpp:34 |  needs a non-negative number, not ' … ' |
| JS-33 | src/app/VerilogCommand.cpp:50 | give one of --lib and --corner |
| JS-34 | src/app/VerilogCommand.cpp:51 | --out is required |
| JS-100 | src/cell/Netlist.cpp:277 | netlist path  …  is a directory |
| JS-101 | src/cell/Netlist.cpp:176 | cell ' … ' not found in  |
| JS-102 | src/cell/Netlist.cpp:74 | : … continuation line '+' with no card before it |
| JS-103 | src/cell/Netlist.cpp:221 | : … subckt  …  has no .ends |
| JS-104 | src/cell/Netlist.cpp:147 | bad number in ' … ' on  |
| JS-105 | src/cell/Netlist.cpp:152 | transistor  …  lacks w= or l= |
| JS-106 | src/cell/Netlist.cpp:203 | nested .subckt inside  …  is not supported |
| JS-107 | src/cell/Netlist.cpp:212 | MOSFET  …  needs d g s b model, got  …  fields |
| JS-108 | src/cell/Netlist.cpp:279 | cannot open netlist  |
| JS-109 | src/cell/Netlist.cpp:282 | cannot read netlist  |
| JS-110 | src/cell/CellModel.cpp:87 | pin  …  appears twice in subckt  |
| JS-111 | src/cell/CellModel.cpp:79 | subckt  …  has no pins |
| JS-120 | src/cell/CellModelFile.cpp:59 | not a joulescale cell model file |
| JS-121 | src/cell/CellModelFile.cpp:61 | no subckt section |
| JS-122 | src/cell/CellModelFile.cpp:73 | : … ' … ' needs  …  fields, has  |
| JS-123 | src/cell/CellModelFile.cpp:83 | : … unknown record ' … ' |
| JS-124 | src/cell/CellModelFile.cpp:85 | no cell record |
| JS-125 | src/cell/CellModelFile.cpp:90 |  pins recorded, the subckt has  |
| JS-126 | src/cell/CellModelFile.cpp:97 | related power pin  …  recorded, the subckt gives  |
| JS-127 | src/cell/CellModelFile.cpp:112 | side input ' … ' is not PIN=0\|1 |
| JS-128 | src/cell/CellModelFile.cpp:123 | no cell model beside the CSV (joulescale characterise writes it) |
| JS-129 | src/cell/CellModelFile.cpp:94 | pin  …  ( … ) recorded, the subckt gives  …  ( … ) |
| JS-130 | src/cell/FunctionExtractor.cpp:204 | output  …  holds state but is not a transparent latch:  |
| JS-131 | src/cell/FunctionExtractor.cpp:280 | functionString … too many inputs:  |
| JS-132 | src/cell/FunctionExtractor.cpp:282 | functionString … truth table has  …  entries for  …  inputs |
| JS-133 | src/cell/FunctionExtractor.cpp:311 | too many inputs:  |
| JS-134 | src/cell/FunctionExtractor.cpp:315 | settled levels have  …  inputs, cell has  |
| JS-135 | src/cell/FunctionExtractor.cpp:322 | input  …  missing from settled levels |
| JS-136 | src/cell/FunctionExtractor.cpp:327 | settled output  …  is not an output of the cell |
| JS-137 | src/cell/FunctionExtractor.cpp:335 | no settled levels for output  |
| JS-138 | src/cell/FunctionExtractor.cpp:340 | levels of  …  are not  … x |
| JS-139 | src/cell/FunctionExtractor.cpp:348 | output  …  is not a logic level ( … ) after  …  then  |
| JS-201 | src/corner/Corner.cpp:158 | cannot read corner file |
| JS-202 | src/corner/Corner.cpp:130 | ' … ' is not a number …  in  …  (write 1.8, 1.8 …  or 1.8  … ) |
| JS-203 | src/corner/Corner.cpp:150 | empty list |
| JS-204 | src/corner/Corner.cpp:173 | expected 'key = value' |
| JS-205 | src/corner/Corner.cpp:176 | no value for ' … ' |
| JS-206 | src/corner/Corner.cpp:184 | unknown process section ' … ' |
| JS-207 | src/corner/Corner.cpp:189 | vdd out of 0..2 V:  |
| JS-208 | src/corner/Corner.cpp:198 |  must be a positive factor:  |
| JS-209 | src/corner/Corner.cpp:203 |  must be a whole number of steps per kit interval, 1..8:  |
| JS-210 | src/corner/Corner.cpp:210 | unknown key ' … ' |
| JS-211 | src/corner/Corner.cpp:216 | missing field ' … ' |
| JS-212 | src/corner/Corner.cpp:179 | ' … ' given twice (first on line  … ) |
| JS-213 | src/corner/Corner.cpp:195 |  out of 0..2 V:  |
| JS-301 | src/liberty/LibertyParser.cpp:335 | :0 … cannot open Liberty file |
| JS-302 | src/liberty/LibertyParser.cpp:216 | , got  |
| JS-303 | src/liberty/LibertyParser.cpp:104 | unterminated /* comment |
| JS-304 | src/liberty/LibertyParser.cpp:195 | no Liberty group found |
| JS-305 | src/liberty/LibertyParser.cpp:369 | bad number in list \" … \" |
| JS-306 | src/liberty/LibertyParser.cpp:135 | unterminated string |
| JS-307 | src/liberty/LibertyParser.cpp:231 | end of file inside '(...)' |
| JS-308 | src/liberty/LibertyParser.cpp:243 | group ' … ' is not closed before end of file |
| JS-309 | src/liberty/LibertyParser.cpp:343 | :0 … cannot read Liberty file |
| JS-310 | src/liberty/KitLibrary.cpp:65 | top-level group is ' … ', expected 'library' |
| JS-311 | src/liberty/KitLibrary.cpp:155 | no cell  …  in kit |
| JS-312 | src/liberty/KitLibrary.cpp:257 | no delay arc  … -> …  in  |
| JS-313 | src/liberty/KitLibrary.cpp:80 | library has no time_unit |
| JS-314 | src/liberty/KitLibrary.cpp:112 | missing attribute  |
| JS-315 | src/liberty/KitLibrary.cpp:208 | unsupported table variable  |
| JS-316 | src/liberty/KitLibrary.cpp:89 | cannot read time_unit \" … \" |
| JS-317 | src/liberty/KitLibrary.cpp:96 | library has no capacitive_load_unit(value, unit) |
| JS-318 | src/liberty/KitLibrary.cpp:104 | cannot read capacitive_load_unit( … ,  … ) |
| JS-319 | src/liberty/KitLibrary.cpp:116 |  is not a number: \" … \" |
| JS-320 | src/liberty/KitLibrary.cpp:140 | voltage_map needs (name, value) |
| JS-321 | src/liberty/KitLibrary.cpp:239 |  has no values |
| JS-322 | src/liberty/KitLibrary.cpp:250 |  values do not match its indices |
| JS-323 | src/liberty/KitLibrary.cpp:268 | arc  … -> …  has no cell_rise/cell_fall |
| JS-324 | src/liberty/LibertyParser.cpp:373 | bad number in list \" … \" |
| JS-401 | src/deck/TimingProcedure.cpp:28 | no function for output  |
| JS-402 | src/deck/TimingProcedure.cpp:93 | arc  … -> …  is not sensitised by its side inputs |
| JS-403 | src/deck/TimingProcedure.cpp:127 | no stimulus for timing_type  …  on  … -> |
| JS-404 | src/deck/TimingProcedure.cpp:131 | cell has no timing arcs to characterise |
| JS-405 | src/deck/DeckWriter.cpp:14 | timing deck supports one output, cell has  |
| JS-406 | src/deck/TimingProcedure.cpp:174 | no output edge for  |
| JS-407 | src/deck/PulseStimulus.cpp:22 | : input  …  changes more than twice |
| JS-420 | src/deck/ConstraintProcedure.cpp:22 | no latch output: no setup, hold or pulse width to measure |
| JS-421 | src/deck/ConstraintProcedure.cpp:76 | latch with an extra input  …  is not supported |
| JS-422 | src/deck/ConstraintProcedure.cpp:70 |  |
| JS-501 | src/app/LatchReportCommand.cpp:105 | cannot read report template |
| JS-502 | src/util/TemplateText.cpp:36 | unterminated {{ slot |
| JS-503 | src/util/TemplateText.cpp:19 | cannot read deck template |
| JS-504 | src/util/TemplateText.cpp:40 | slot {{ … }} left unfilled |
| JS-505 | src/util/TemplateText.cpp:47 | template has no slot {{ … }} |
| JS-601 | src/util/FileUtil.cpp:29 | cannot write output:  |
| JS-602 | src/util/FileUtil.cpp:49 | cannot create directory:  |
| JS-603 | src/util/FileUtil.cpp:61 | output directory is not writable:  |
| JS-604 | src/util/FileUtil.cpp:34 | write failed |
| JS-605 | src/util/FileUtil.cpp:39 | cannot rename into place:  |
| JS-606 | src/util/FileUtil.cpp:55 | not a directory |
| JS-607 | src/util/FileUtil.cpp:72 | cannot read the working directory |
| JS-701 | src/sim/NgspiceRunner.cpp:34 | ngspice … cannot start ngspice (is it on PATH?) |
| JS-702 | src/sim/NgspiceRunner.cpp:129 | ngspice rejected the deck  … /deck.sp:  |
| JS-703 | src/sim/NgspiceRunner.cpp:134 | deck  … /deck.sp stopped before its end (see ngspice.log) |
| JS-704 | src/sim/RunCache.cpp:26 | cannot read model directory |
| JS-705 | src/sim/RunCache.cpp:41 | cannot remove cache entry |
| JS-706 | src/sim/NgspiceRunner.cpp:41 | ngspice … ngspice -v did not report a version (is ngspice on PATH?) |
| JS-707 | src/sim/NgspiceRunner.cpp:126 | cannot run ngspice (is it on PATH?) |
| JS-708 | src/sim/NgspiceRunner.cpp:131 | ngspice exited with status  …  on  … /deck.sp |
| JS-709 | src/sim/RunCache.cpp:82 | / … cannot read model file |
| JS-710 | src/sim/RunCache.cpp:156 | ngspice wrote no  …  in  |
| JS-711 | src/sim/RunCache.cpp:172 | cannot move cache entry into place |
| JS-801 | src/sim/WrdataReader.cpp:12 | cannot read ngspice result file |
| JS-802 | src/sim/WrdataReader.cpp:56 | no column  |
| JS-803 | src/deck/CapacitanceProcedure.cpp:86 | capacitance file has  …  rows, expected  |
| JS-804 | src/measure/Measurement.cpp:52 | not a number: ' … ' |
| JS-805 | src/deck/FunctionDeck.cpp:81 | function result has  …  samples |
| JS-806 | src/deck/ConstraintProcedure.cpp:174 | constraint results have the wrong number of rows |
| JS-807 | src/deck/LeakageProcedure.cpp:113 | leakage file has  …  rows, expected  |
| JS-808 | src/deck/TimingProcedure.cpp:235 | result file has  …  rows, deck has  …  points |
| JS-809 | src/measure/Measurement.cpp:68 | expected  …  fields |
| JS-810 | src/measure/Measurement.cpp:63 | not a joulescale measurement CSV header |
| JS-811 | src/sim/WrdataReader.cpp:33 | duplicate column  |
| JS-812 | src/sim/WrdataReader.cpp:39 | expected  …  numbers, found  |
| JS-813 | src/sim/WrdataReader.cpp:45 | not a number:  |
| JS-814 | src/sim/WrdataReader.cpp:50 | empty result file |
| JS-901 | src/flow/FlowPaths.cpp:27 | PDK_ROOT= … no sky130A process kit there (set PDK_ROOT) |
| JS-902 | src/liberty/KitLibrary.cpp:310 | header has no  |
| JS-903 | src/liberty/KitLibrary.cpp:329 | kit has no cell  |
| JS-904 | src/liberty/KitLibrary.cpp:330 | no arcs |
| JS-905 | src/flow/Characteriser.cpp:103 | not a latch: it has no setup or hold to measure |
| JS-906 | src/flow/Characteriser.cpp:111 | no  …  table for  …  to take the grid from |
| JS-907 | src/liberty/KitLibrary.cpp:324 |  |
| JS-908 | src/liberty/KitLibrary.cpp:333 | no index grid for  |
| JS-909 | src/flow/FlowPaths.cpp:28 | model library missing |
| JS-950 | src/app/CharacteriseCommand.cpp:61 | JS-950 %s: FAILED %s %s->%s %s at vdd=%g temp=%g slew=%g load=%g: %s\n |
| JS-951 | src/app/ConstraintsCommand.cpp:56 | JS-951 %s: FAILED %s %s %s %s at vdd=%g temp=%g related=%g constrained=%g: %s\n |
| JS-1001 | src/liberty/LibertyWriter.cpp:101 | corner  |
| JS-1002 | src/table/CellTables.cpp:106 | no measurement rows for  |
| JS-1003 | src/table/CellTables.cpp:118 | row measured at  …   …  V  …  C, the corner is  …   …  V  …  C |
| JS-1004 | src/table/CellTables.cpp:132 | : no timing rows, so no index grid |
| JS-1005 | src/liberty/LibertyWriter.cpp:372 |  leakage_power when \" … \" … measurement  |
| JS-1006 | src/liberty/LibertyWriter.cpp:479 |  pin  … no capacitance measured for input pin |
| JS-1007 | src/liberty/LibertyWriter.cpp:483 |  pin  …   … rise_capacitance … fall_capacitance … point input_net_transition  …  s, total_output_net_capacitance  |
| JS-1008 | src/liberty/LibertyWriter.cpp:71 | cannot read leakage_power_unit \" … \" |
| JS-1009 | src/liberty/LibertyWriter.cpp:660 | cannot read Liberty file |
| JS-1010 | src/liberty/LibertyWriter.cpp:332 | isolation cell by name, but not one SLEEP/SLEEP_B enable, one data input and one output |
| JS-1011 | src/app/LibertyCommand.cpp:46 | kit_corner  … : no kit Liberty at  |
| JS-1012 | src/app/LibertyCommand.cpp:107 | cell model of  … , asked for  |
| JS-1013 | src/app/LibertyCommand.cpp:109 | cannot read measurement CSV |
| JS-1014 | src/app/MergeCommand.cpp:41 | kit_corner  … : no kit Liberty at  |
| JS-1015 | src/liberty/LibertyWriter.cpp:120 | kit Liberty header has no  |
| JS-1016 | src/liberty/LibertyWriter.cpp:287 | kit Liberty has no operating_conditions |
| JS-1017 | src/liberty/LibertyWriter.cpp:341 | latch enable/data are  … / … , expected  … / |
| JS-1018 | src/liberty/LibertyWriter.cpp:358 | output  …  =  …  does not clamp when  |
| JS-1019 | src/liberty/LibertyWriter.cpp:535 |   …   … point input_net_transition  …  s, total_output_net_capacitance  …  F: measurement  |
| JS-1020 | src/app/LibertyCommand.cpp:78 | JS-1020 %s: note: %s\n |
| JS-1021 | src/liberty/LibertyWriter.cpp:558 | no lu_table_template over input_net_transition x total_output_net_capacitance of size  … x …  (kit templates, and slew_refine/load_refine of the corner) |
| JS-1022 | src/liberty/LibertyWriter.cpp:666 | not a per-cell Liberty written by joulescale liberty |
| JS-1023 | src/liberty/LibertyWriter.cpp:668 | header differs from corner  …  with kit  …  (written for another corner or by another version) |
| JS-1024 | src/liberty/LibertyWriter.cpp:675 | unterminated cell group |
| JS-1025 | src/liberty/LibertyWriter.cpp:678 | cell  …  given twice |
| JS-1026 | src/liberty/LibertyWriter.cpp:682 | unexpected text after the cell groups |
| JS-1027 | src/table/CellTables.cpp:112 | row of cell  …  in the CSV of  |
| JS-1028 | src/table/CellTables.cpp:114 | unknown table ' … ' |
| JS-1029 | src/table/CellTables.cpp:116 | unit ' … ' for  … , expected ' … ' |
| JS-1030 | src/table/CellTables.cpp:155 | timing_sense  …  in the CSV,  …  in the cell model |
| JS-1031 | src/table/CellTables.cpp:160 | point measured twice: input_net_transition  …  s, total_output_net_capacitance  …  F |
| JS-1032 | src/table/CellTables.cpp:169 | no rows for this table in the CSV |
| JS-1033 | src/table/CellTables.cpp:173 | grid point not in the CSV: input_net_transition  …  s, total_output_net_capacitance  …  F |
| JS-1034 | src/table/CellTables.cpp:206 | no rise_capacitance rows for input pin  |
| JS-1035 | src/table/CellTables.cpp:208 | no fall_capacitance rows for input pin  |
| JS-1036 | src/table/CellTables.cpp:220 |  ( …  leakage_power) … leakage state ' … ' measured twice |
| JS-1037 | src/table/CellTables.cpp:225 |  ( … ) … no leakage_power rows |
| JS-1038 | src/table/CellTables.cpp:230 |  ( …   … -> …   …   … ) … the CSV has an arc or pin the cell model does not have |
| JS-1040 | src/app/MergeCommand.cpp:58 |  |
| JS-1101 | src/device/DeviceStudy.cpp:92 | no points above V_T |
| JS-1102 | src/fit/AlphaPowerFit.cpp:41 | alpha-power fit … singular system |
| JS-1103 | src/fit/AlphaPowerFit.cpp:16 | alpha-power fit … malformed data |
| JS-1104 | src/fit/AlphaPowerFit.cpp:20 | alpha-power fit … point at vgs= …  is not above V_T= …  or has no current |
| JS-1105 | src/fit/AlphaPowerFit.cpp:25 | alpha-power fit … fewer than 3 points |
| JS-1106 | src/fit/AlphaPowerFit.cpp:53 | alpha-power fit … empty V_T range |
| JS-1107 | src/fit/AlphaPowerFit.cpp:101 | shared-exponent fit … singular system |
| JS-1110 | src/device/DeviceExtractor.cpp:57 | no rising log(I_d) window above the current floor |
| JS-1111 | src/device/DeviceExtractor.cpp:87 | DIBL needs a higher \|Vds\| than the low curve |
| JS-1112 | src/device/DeviceExtractor.cpp:102 | too few points |
| JS-1113 | src/device/DeviceExtractor.cpp:69 | no positive current at vgs= |
| JS-1114 | src/device/DeviceExtractor.cpp:81 | current  …  A never reached |
| JS-1115 | src/device/DeviceExtractor.cpp:93 | no current at the first gate voltage |
| JS-1116 | src/device/DeviceExtractor.cpp:110 | transconductance has no interior maximum |
| JS-1120 | src/device/DeviceSweep.cpp:46 | device grid … \|Vds\|= …  V is not a swept drain bias |
| JS-1121 | src/device/DeviceStudy.cpp:184 | no device parameters at this size and temperature |
| JS-1122 | src/device/DeviceStudy.cpp:193 | no device parameters at this size, temperature and VDD |
| JS-1123 | src/device/DeviceStudy.cpp:202 | no curves at this size and temperature |
| JS-1124 | src/device/DeviceSweep.cpp:95 | size of another model in the deck:  |
| JS-1125 | src/device/DeviceSweep.cpp:126 | expected  …  rows, found  |
| JS-1126 | src/device/DeviceSweep.cpp:135 | row  …  is not at vgs= …  vds= |
| JS-1130 | src/device/InvertingStage.cpp:89 | inverter  … -> …  mixes transistor sizes or models |
| JS-1131 | src/device/VtcSweep.cpp:35 | no level for side input  …  of stage  |
| JS-1132 | src/device/VtcSweep.cpp:140 | voltage-transfer curve … Vout never crosses Vin |
| JS-1133 | src/device/VtcSweep.cpp:70 | empty VTC grid |
| JS-1134 | src/device/VtcSweep.cpp:106 | expected  …  rows, found  |
| JS-1135 | src/device/VtcSweep.cpp:116 | row  …  is not at vdd= …  temp= |
| JS-1136 | src/device/VtcSweep.cpp:120 | sweep at vdd= …  ended at  |
| JS-1201 | src/verify/LatchDirect.cpp:32 | no latch output: nothing to check directly |
| JS-1202 | src/verify/LatchDirect.cpp:136 | constraints … fewer than  …  ok  … setup … hold …  points with 5 % of the value >=  |
| JS-1203 | src/verify/LatchDirect.cpp:104 | direct check result must have one row |
| JS-1204 | src/verify/LatchDirect.cpp:168 | not a measured setup or hold point of  |
| JS-1205 | src/verify/LatchDirect.cpp:112 | output level not measured |
| JS-1206 | src/verify/LatchDirect.cpp:259 | the long-setup reference run did not capture the data |
| JS-1220 | src/table/CellTables.cpp:247 | no constraint rows for  |
| JS-1221 | src/table/CellTables.cpp:254 | row measured at  …   …  V  …  C, the corner is  …   …  V  …  C |
| JS-1222 | src/table/CellTables.cpp:259 | unknown constraint table ' … ' |
| JS-1223 | src/table/CellTables.cpp:304 | point measured twice: related_pin_transition  …  s, constrained_pin_transition  …  s |
| JS-1224 | src/table/CellTables.cpp:244 |  ( … ) … constraint rows given for a cell without a latch |
| JS-1225 | src/measure/ConstraintRow.cpp:37 | : … bad number ' … ' for  |
| JS-1226 | src/measure/ConstraintRow.cpp:47 | : … not a constraints CSV (header differs from joulescale constraints') |
| JS-1227 | src/measure/ConstraintRow.cpp:54 | : …  fields, expected 13 |
| JS-1228 | src/measure/ConstraintRow.cpp:69 | : … unit ' … ', expected 's' |
| JS-1229 | src/measure/ConstraintRow.cpp:73 | : … empty status |
| JS-1230 | src/liberty/LibertyWriter.cpp:601 |   … -> …   …   … point  … : measurement  |
| JS-1231 | src/liberty/LibertyWriter.cpp:625 | no lu_table_template over related_pin_transition …  …  x constrained_pin_transition …  of size  … x …  for  |
| JS-1232 | src/measure/ConstraintRow.cpp:76 | empty constraints CSV |
| JS-1233 | src/table/CellTables.cpp:252 | row of cell  …  in the constraints of  |
| JS-1234 | src/table/CellTables.cpp:262 | unknown timing_type ' … ' |
| JS-1235 | src/table/CellTables.cpp:266 | pin  …  related  … , the latch has  …  related  |
| JS-1236 | src/table/CellTables.cpp:315 | grid point not in the CSV: related_pin_transition  …  s … , constrained_pin_transition  …  s |
| JS-1240 | src/app/LibertyCommand.cpp:114 | cannot read constraints CSV |
| JS-1250 | src/app/LatchReportCommand.cpp:62 | cannot read constraints CSV |
| JS-1251 | src/app/LatchReportCommand.cpp:74 | kit has no  …   |
| JS-1301 | src/app/DirectCommand.cpp:55 |  needs a positive integer, got ' … ' |
| JS-1302 | src/app/DirectCommand.cpp:78 | one --lib per --corner is required |
| JS-1303 | src/verify/DirectDeck.cpp:183 | arc  …  has no edge |
| JS-1304 | src/verify/DirectAgreement.cpp:186 | no Liberty file there |
| JS-1305 | src/verify/DirectAgreement.cpp:291 | no Liberty file there |
| JS-1306 | src/verify/DirectDeck.cpp:172 | direct validation needs one vdd and one temperature |
| JS-1307 | src/verify/DirectDeck.cpp:111 | empty result column |
| JS-1308 | src/verify/DirectAgreement.cpp:278 | empty chain |
| JS-1309 | src/verify/DirectPoints.cpp:82 | direct points … grid needs at least two values per axis |
| JS-1310 | src/verify/StaSession.cpp:28 | cannot read Tcl template |
| JS-1311 | src/verify/StaSession.cpp:52 | OpenSTA:  …  ( … /sta.log) |
| JS-1312 | src/verify/StaSession.cpp:54 | OpenSTA stopped before the end of  … /script.tcl (see sta.log) |
| JS-1313 | src/verify/StaDelay.cpp:23 | not a number in OpenSTA output: ' … ' |
| JS-1314 | src/verify/DirectDeck.cpp:197 | arc  …  leaves input  …  open |
| JS-1315 | src/verify/DirectDeck.cpp:258 | a chain needs at least two stages |
| JS-1316 | src/verify/DirectDeck.cpp:277 | pin  …  of  …  is neither on the path nor tied |
| JS-1317 | src/verify/DirectPoints.cpp:32 | no function for output  |
| JS-1318 | src/verify/DirectPoints.cpp:60 | no direct stimulus for  …  arc  …  ->  |
| JS-1319 | src/verify/DirectPoints.cpp:94 | direct points … no off-grid value found in 1000 draws |
| JS-1320 | src/app/DirectCommand.cpp:162 | JS-1320 %s: %s %s at slew=%g load=%g: %s%s\n …  …  ( … :  … ) |
| JS-1321 | src/verify/StaDelay.cpp:54 | pin  …  of  …  is neither on the path nor tied |
| JS-1322 | src/verify/StaDelay.cpp:75 | report_dcalc … bad point index  |
| JS-1323 | src/verify/StaDelay.cpp:146 | /sta.log … expected a rise and a fall path report |
| JS-1324 | src/verify/StaSession.cpp:50 | cannot run sta (is OpenSTA on PATH?) |
| JS-1401 | src/verify/KitAgreement.cpp:136 |   … row at vdd= …  temp= …  but the kit Liberty  …  is at vdd= …  temp= |
| JS-1402 | src/verify/KitAgreement.cpp:296 | <no kit corner> … no measured rise/fall balance bound for this kit PVT point |
| JS-1431 | src/app/KitCompareCommand.cpp:79 | kit_corner  … : no kit Liberty at  |
| JS-1432 | src/app/KitCompareCommand.cpp:85 | cannot read |
| JS-1433 | src/app/KitCompareCommand.cpp:66 | --corners and --cells are required |
| JS-1434 | src/app/KitCompareCommand.cpp:67 | --fault-csv needs --fault-corner |
| JS-1440 | src/app/KitCompareCommand.cpp:387 | JS-1440 %s: missing CSV\n |
| JS-1441 | src/app/KitCompareCommand.cpp:388 | JS-1441 %s\n |
| JS-1442 | src/app/KitCompareCommand.cpp:395 | JS-1442 %zu rows not compared (no kit point or kit value <= 0), listed in %s\n … no report (--report) |
| JS-1443 | src/app/KitCompareCommand.cpp:401 | JS-1443 %s %s %s->%s: %s imbalance %s exceeds %s\n |
| JS-1444 | src/app/KitCompareCommand.cpp:405 | JS-1444 overall median \|delay error\| %s exceeds %s\n |
| JS-1445 | src/app/KitCompareCommand.cpp:408 | JS-1445 %s: the balance check does not flag the planted fault\n |
| JS-1446 | src/app/KitCompareCommand.cpp:397 | JS-1446 fault run: %s\n |
| JS-2000 | src/liberty/LibertyLibrary.cpp:203 | cannot read Liberty file |
| JS-2001 | src/liberty/LibertyLibrary.cpp:103 |  has  …  values for  …  grid points |
| JS-2002 | src/liberty/LibertyLibrary.cpp:82 |  uses unknown template ' … ' |
| JS-2003 | src/liberty/LibertyLibrary.cpp:31 | time_unit ' … ' not understood |
| JS-2004 | src/liberty/LibertyLibrary.cpp:37 | capacitive_load_unit needs a number and a unit |
| JS-2005 | src/liberty/LibertyLibrary.cpp:41 | capacitive_load_unit ' … ' not understood |
| JS-2006 | src/liberty/LibertyLibrary.cpp:119 | table lookup … no value given for  |
| JS-2007 | src/liberty/LibertyLibrary.cpp:88 |  has no index_ |
| JS-2008 | src/liberty/LibertyLibrary.cpp:95 |  has no values |
| JS-2009 | src/liberty/LibertyLibrary.cpp:209 | not a Liberty library |
| JS-2010 | src/liberty/LibertyFunction.cpp:37 | function \" … \":  …  at character  |
| JS-2011 | src/liberty/LibertyFunction.cpp:143 | function \" … \" … no level for  |
| JS-2012 | src/liberty/LibertyFunction.cpp:180 | function … empty function |
| JS-2020 | src/verilog/VerilogModelWriter.cpp:31 | no cell  …  in the library |
| JS-2021 | src/verilog/VerilogModelWriter.cpp:115 | latch group needs IQ, data_in and enable |
| JS-2022 | src/verilog/VerilogModelWriter.cpp:45 |  lacks cell_rise or cell_fall |
| JS-2023 | src/verilog/VerilogModelWriter.cpp:202 |   …   …  to  …  is negative without its pair |
| JS-2024 | src/verilog/VerilogModelWriter.cpp:131 | output without a function |
| JS-2030 | src/sdf/GateNetlist.cpp:273 | cannot read netlist |
| JS-2031 | src/sdf/GateNetlist.cpp:154 |  |
| JS-2032 | src/sdf/GateNetlist.cpp:156 |  |
| JS-2033 | src/sdf/GateNetlist.cpp:34 | : … unterminated comment |
| JS-2034 | src/sdf/GateNetlist.cpp:74 | bare number ' … ' as a net |
| JS-2035 | src/sdf/GateNetlist.cpp:80 | constant ' … ' not supported |
| JS-2036 | src/sdf/GateNetlist.cpp:84 | constant ' … ' has x/z or a bad digit |
| JS-2037 | src/sdf/GateNetlist.cpp:298 | assign ties 1'b0 to 1'b1 |
| JS-2040 | src/sdf/SdfWriter.cpp:93 | / … cell  …  is not in  |
| JS-2041 | src/sdf/SdfWriter.cpp:178 | combinational loop (or an undriven cycle) through  |
| JS-2042 | src/sdf/SdfWriter.cpp:101 | / …  has no pin  |
| JS-2043 | src/sdf/SdfWriter.cpp:105 | / … net  …  has more than one driver |
| JS-2044 | src/sdf/SdfWriter.cpp:145 | no cell/transition table for this edge |
| JS-2045 | src/sdf/SdfReader.cpp:211 | cannot read SDF file |
| JS-2046 | src/sdf/SdfReader.cpp:38 | : |
| JS-2047 | src/sdf/SdfReader.cpp:105 | expected a value in parentheses |
| JS-2048 | src/sdf/SdfReader.cpp:114 | not a number:  |
| JS-2049 | src/sdf/SdfReader.cpp:127 | bad triple  |
| JS-2050 | src/sdf/SdfReader.cpp:217 | not an SDF DELAYFILE |
| JS-2060 | src/verify/RingOscillator.cpp:58 | ring … the ring needs an even number of inverters, at least 4 (got  … ) |
| JS-2061 | src/verify/RingOscillator.cpp:244 | the ring did not give  …  periods:  …  ( … ) |
| JS-2062 | src/verify/RingOscillator.cpp:36 | the ring runs at one vdd and one temperature |
| JS-2063 | src/verify/RingOscillator.cpp:96 | cannot find Liberty file |
| JS-2064 | src/verify/RingOscillator.cpp:110 | /sta.log … expected a rise and a fall loop path |
| JS-2065 | src/verify/RingOscillator.cpp:128 | /sta.log … loop path has  …  stages, expected  |
| JS-2066 | src/verify/RingOscillator.cpp:161 | pin  …  is not on the ring |
| JS-2070 | src/verify/SdfCheck.cpp:28 | no such file |
| JS-2071 | src/verify/SdfCheck.cpp:282 | /iverilog.log … iverilog failed (is it on PATH?):  |
| JS-2072 | src/verify/SdfCheck.cpp:223 | / … non-unate arc on the clock path |
| JS-2073 | src/verify/SdfCheck.cpp:114 | cannot read netlist |
| JS-2074 | src/verify/SdfCheck.cpp:142 | /sta.log … expected a rising and a falling path to  |
| JS-2075 | src/verify/SdfCheck.cpp:152 | /sta.log … unknown instance  |
| JS-2076 | src/verify/SdfCheck.cpp:160 | /sta.log … no IOPATH of ours into  …  from net  |
| JS-2077 | src/verify/SdfCheck.cpp:178 | / … cell  …  is not in  |
| JS-2078 | src/verify/SdfCheck.cpp:225 | / … no IOPATH  … -> |
| JS-2079 | src/verify/SdfCheck.cpp:250 | no latch enable is clocked from port  |
| JS-2080 | src/verify/SdfCheck.cpp:127 | cannot read netlist |
| JS-2081 | src/verify/SdfCheck.cpp:276 | cannot read netlist |
| JS-2083 | src/app/SdfCheckCommand.cpp:65 | not what joulescale sdf writes for this netlist, Liberty and options |
| JS-2084 | src/verify/SdfCheck.cpp:284 | /vvp.log … vvp failed:  |
| JS-2085 | src/app/SdfCheckCommand.cpp:67 | not what joulescale sdf --delays-only writes for these inputs |
| JS-2400 | src/corner/VtGrid.cpp:85 | cannot read grid file |
| JS-2401 | src/corner/VtGrid.cpp:109 | expected a section '[band NAME]' |
| JS-2402 | src/corner/VtGrid.cpp:112 | band ' … ' given twice |
| JS-2403 | src/corner/VtGrid.cpp:126 | a band takes its name from its section header, not 'name =' |
| JS-2404 | src/corner/VtGrid.cpp:130 | missing field 'name' |
| JS-2405 | src/corner/VtGrid.cpp:131 | no '[band NAME]' section: a grid needs at least one band |
| JS-2406 | src/corner/VtGrid.cpp:52 | no band of grid  …  holds VDD  …  V |
| JS-2407 | src/corner/VtGrid.cpp:66 | grid  …  has no point  |
| JS-2408 | src/corner/VtGrid.cpp:147 | : … VDD  …  V is in more than one band (or twice in band ' … ') |
| JS-2409 | src/corner/VtGrid.cpp:150 | : … a grid band sweeps VDD only: no rail with several voltages |
| JS-2410 | src/app/GridCommand.cpp:39 | --grid is required |
| JS-2411 | src/app/GridCommand.cpp:40 | give one of --plan DIR and --list bands\|points |
| JS-2412 | src/app/GridCommand.cpp:41 | --list takes bands or points, not ' … ' |
| JS-2413 | src/app/LibertyCommand.cpp:122 | corner  …  has no point  |
| JS-2420 | src/verify/InversionSearch.cpp:113 | no kit index grid to take the reference point from |
| JS-2421 | src/verify/InversionSearch.cpp:124 | fewer than two grid VDDs have  … 's reference point ( …  s,  …  F) inside their table |
| JS-2422 | src/verify/InversionSearch.cpp:141 | the grid has no temperature pair to compare |
| JS-2430 | src/app/InversionCommand.cpp:47 | --jobs takes 1..64 |
| JS-2431 | src/app/InversionCommand.cpp:60 |  |
| JS-2432 | src/app/InversionCommand.cpp:65 | --grid, --libs and --out are required |
| JS-2433 | src/app/InversionCommand.cpp:66 | --cells is required |
| JS-2440 | src/app/DatasheetCommand.cpp:120 | --cell, --grid, --results, --inversion and --out are required |
| JS-2441 | src/app/DatasheetCommand.cpp:131 | no measurement CSV for band  …  (make grid) |
| JS-2442 | src/app/DatasheetCommand.cpp:139 | no kit index grid for the reference point |
| JS-2443 | src/app/DatasheetCommand.cpp:241 | no inversion CSV (make inversion) |
| JS-2444 | src/app/DatasheetCommand.cpp:244 | not an inversion CSV (expected the header of `joulescale inversion`) |
| JS-2445 | src/app/DatasheetCommand.cpp:357 | scripts/plot.py --datasheet failed (exit  … ) |
| JS-2450 | src/app/GridDirectCommand.cpp:60 | --grid, --libs and --cells are required |
| JS-2451 | src/app/GridDirectCommand.cpp:61 | --points takes 1..1000 and --jobs 1..64 |
| JS-2452 | src/app/GridDirectCommand.cpp:90 | JS-2452 %s: drawn point %s has no Liberty\n |
