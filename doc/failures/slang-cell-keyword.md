# Instance named cell

The first clock gate named its kit instance `cell`, which Icarus accepts. The flow's slang reader stopped with "expected a declaration name", because cell is a keyword of SystemVerilog configurations. The instance is now kit_gate.
