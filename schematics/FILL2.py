import hdl21 as h


# rails, wells and implant only, so the schematic has ports and no devices
@h.module
class FILL2:
    VDD = h.Inout()
    VSS = h.Inout()
