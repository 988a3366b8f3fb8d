# Sheet resistance and capacitance per length from the kit's technology LEF
set_wire_rc -signal -layer Metal3
set_wire_rc -clock -layer Metal4
