# Garbled stick files

Each file here must be refused by the stick compiler with the message fragment below.

| File | Fault | Message holds |
|---|---|---|
| unknown_statement.stick | a statement the format does not have | `:6: unknown statement` |
| band_length.stick | the n band names two nets for three columns | `:5: n band names 2 nets` |
| bent_wire.stick | a wire whose two points share neither x nor y | `:7: wire of A bends` |
| wrong_net.stick | a wire of A lands on the contacts of VDD | `:6: wire of A lands on Y` |
| gate_edge.stick | diffusion starts on a gate column | `starts on gate column 1` |
| short.stick | the input wire runs into the output strap | `Metal1 of A and Y` |
| no_size.stick | no device widths | `no size for the p band` |
| wide.stick | a p width of 1.79 um in the 1.78 um band | `exceeds the p band` |
| pin_no_metal.stick | a pin on a net with no metal | `:6: pin B has no metal` |
| bad_width.stick | a width that is not a number | `:2: width wide is not a number` |
| too_few_sites.stick | two sites for a three-site cell | `needs 3 sites` |
| via_orientation.stick | a via with an orientation other than h or v | `:6: via1 takes` |
| metal2_bend.stick | a Metal2 strap that bends between two points | `:6: wire of Y bends` |
| poly_short.stick | a poly wire from the gate of A into the gate of B | `GatPoly of A and B` |
