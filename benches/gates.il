# Pin order of the generic cells in the netlist that write_spice gives, which gates.inc follows

attribute \blackbox 1
module $_BUF_
  wire input 1 \A
  wire output 2 \Y
end

attribute \blackbox 1
module $_NOT_
  wire input 1 \A
  wire output 2 \Y
end

attribute \blackbox 1
module $_AND_
  wire input 1 \A
  wire input 2 \B
  wire output 3 \Y
end

attribute \blackbox 1
module $_NAND_
  wire input 1 \A
  wire input 2 \B
  wire output 3 \Y
end

attribute \blackbox 1
module $_OR_
  wire input 1 \A
  wire input 2 \B
  wire output 3 \Y
end

attribute \blackbox 1
module $_NOR_
  wire input 1 \A
  wire input 2 \B
  wire output 3 \Y
end

attribute \blackbox 1
module $_XOR_
  wire input 1 \A
  wire input 2 \B
  wire output 3 \Y
end

attribute \blackbox 1
module $_XNOR_
  wire input 1 \A
  wire input 2 \B
  wire output 3 \Y
end

attribute \blackbox 1
module $_MUX_
  wire input 1 \A
  wire input 2 \B
  wire input 3 \S
  wire output 4 \Y
end

attribute \blackbox 1
module $_DFF_PN0_
  wire input 1 \D
  wire input 2 \C
  wire input 3 \R
  wire output 4 \Q
end

attribute \blackbox 1
module $_DFF_PN1_
  wire input 1 \D
  wire input 2 \C
  wire input 3 \R
  wire output 4 \Q
end
