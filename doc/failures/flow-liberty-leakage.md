# Flow bench: Liberty copies without leakage groups changed the layout

To cut the time that every OpenROAD step spends reading the 20 Liberty files, the flow bench first handed the flow copies without their `internal_power` and `leakage_power` groups, which took a session's reading from about 9.5 s to 3.5 s of CPU. In that run (`MAKLINK_FLOW_CORES=2 signoff sim signoff/maklink.toml flow --corner tt`, working tree after revision 91f94cc) `1_synth.odb` had the SHA-1 of the whole run of c381db4, but the floorplan's timing repair took other steps (total negative slack −1761.1 against −1767.9 ps after its tenth move) and `2_1_floorplan.odb` differed, so the layout would have been another one. We stopped the run there. The copies now leave out only the `internal_power` groups, and with them every step's database matched the whole run up to `6_final.odb` (revision c8505b9). A session then reads the files in about 5.4 s.
