* hushwire rlc ladder subcircuit: {nlines} coupled lines on {layer}, length {length_um} um,
* {nseg} {model} segments (per-metre values from {source}).
* Ports: {ports_doc}; {gnd} is the ground/return node.
* Per segment: R={rseg_doc}, L={lseg_doc}, Cg={cgseg_doc}; mutual L as K elements, Cc as capacitors.
.subckt {name} {ports} {gnd}
{body}
.ends {name}
