# Garbled rule tables

Each file is a full copy of rules/ixrow33.json with one fault. The Python validator (`ixrowdecks.rules`) and
every deck must refuse each of them, with a message that contains the fragment below.

| File | Fault | Expected message fragment |
|---|---|---|
| missing_key.json | rails.width_um removed | `rails.width_um: missing` |
| extra_key.json | wells.pwell_top_um added | `wells.pwell_top_um: not a key of the schema` |
| duplicate_key_nested.json | grow_um given twice inside wells.thick_oxide | `wells.thick_oxide.grow_um: duplicate key` |
| wrong_type.json | row.height_um is the string "5.04" | `row.height_um: expected a number` |
| bool_for_number.json | taps.max_distance_um is true | `taps.max_distance_um: expected a number` |
| height_below_min.json | row.height_um is 0.995, below the minimum of 1.0 | `row.height_um: 0.995 is below the minimum` |
| max_distance_above_max.json | taps.max_distance_um is 100.005, above the maximum of 100.0 | `taps.max_distance_um: 100.005 is above the maximum` |
| height_off_grid.json | row.height_um is 5.041, off the 5 nm grid | `row.height_um: 5.041 is off the 0.005 um grid` |
| nan.json | rails.width_um is NaN | `rails.width_um: not a finite number` |
| infinity.json | taps.max_distance_um is Infinity | `taps.max_distance_um: not a finite number` |
| negative_infinity.json | wells.nwell_bottom_um is -Infinity | `wells.nwell_bottom_um: not a finite number` |
| overflow_1e400.json | taps.max_distance_um is 1e400, which JSON readers turn into infinity | `taps.max_distance_um: not a finite number` |
| truncated.json | the file ends halfway | `not JSON` |
| empty.json | no content | `empty file` |
| rails_layer_absent.json | rails.layer names Metal9.drawing, which layers does not hold | `rails.layer: "Metal9.drawing" names no entry of layers` |
| edge_layer_absent.json | an edges key names Activ.drawn | `edges.Activ.drawn: "Activ.drawn" names no entry of layers` |
| layer_datatype_float.json | the datatype of Metal1.pin is 2.0 | `layers.Metal1.pin[1]: expected an integer` |
| nwell_bottom_above_top.json | wells.nwell_bottom_um is 5.70, above nwell_top_um | `wells.nwell_bottom_um: 5.7 must be below wells.nwell_top_um` |
| psd_band_reversed.json | the pSD band is given top first | `wells.psd_bands[0]: values must increase` |
| bands_overlap.json | the p band starts at 1.60 um, below the top of the n band | `bands.n_um[1]: 1.62 must be below bands.p_um[0]` |
| thick_oxide_wrong_string.json | wells.thick_oxide is "thin" | `wells.thick_oxide: "thin" is not one of "none"` |
| tapped_with_tap_cell.json | taps.policy is tapped but taps.cell is still given | `taps.cell: not used when taps.policy is "tapped"` |
| tapless_without_ntie.json | taps.ntie_top_max_um removed from a tapless table | `taps.ntie_top_max_um: missing` |
| device_allowed_and_forbidden.json | sg13_hv_pmos is both allowed and forbidden | `devices.forbidden: "sg13_hv_pmos" is also in devices.allowed` |
