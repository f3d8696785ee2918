import hdl21 as h


# the ties are layout only, so the schematic has ports and no devices
@h.module
class TAP:
    VDD = h.Inout()
    VSS = h.Inout()
