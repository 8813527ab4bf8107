# The arcs `joulescale arcs` finds for each lpflow cell against the kit Liberty's timing groups
# (delay arcs; constraints left out).  make arcs-family (mk/family.mk) runs it.
import re, sys
lib=open(sys.argv[2]).read()
starts=[(m.start(), m.group(1)) for m in re.finditer(r'\n    cell \("sky130_fd_sc_hd__(\w+)"\)', lib)]
kit={}
for i,(s,n) in enumerate(starts):
    if not n.startswith('lpflow_'): continue
    body=lib[s: starts[i+1][0] if i+1<len(starts) else len(lib)]
    arcs=set()
    for tm in re.finditer(r'timing \(\) \{(.*?)\n            \}', body, re.S):
        t=tm.group(1)
        rp=re.search(r'related_pin : "(\w+)"',t); ts=re.search(r'timing_sense : "(\w+)"',t); tt=re.search(r'timing_type : "(\w+)"',t)
        if tt and tt.group(1) in ('setup_falling','hold_falling','min_pulse_width'): continue
        arcs.add((rp.group(1), ts.group(1) if ts else '', tt.group(1) if tt else 'combinational'))
    kit[n]=arcs
ours={}; cur=None
for line in open(sys.argv[1]):
    if line.startswith('== '): cur=line[3:].strip(); ours[cur]=set(); continue
    m=re.match(r'arc (\w+) -> (\w+) (\w+) (\w+)',line)
    if m: ours[cur].add((m.group(1),m.group(4),m.group(3)))
ok=0
for n in sorted(kit):
    same = ours.get(n)==kit[n]; ok+=same
    if not same: print(n, 'ours', sorted(ours.get(n,[])), 'kit', sorted(kit[n]))
print(ok, 'of', len(kit), 'lpflow cells: same arcs as the kit')
