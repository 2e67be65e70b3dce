LVT PMOS in the master loop
===========================

At ss_000C_1v62 the master latch resolves a metastable state with a time
constant of about 70 ps, against 24 ps at tt_027C_1v80, because both devices
of each inverter are near threshold at mid-supply. Two variants tried LVT
PMOS devices, whose shortest length is 0.35 um, in the master loop.

With 1.26/0.35 um devices the time constant fell to 65 ps, but the larger
gate on the master node raised setup to 121 ps, where the regular devices
gave 51 ps in the same run of the first pixel_dff bench (both data edges
bisected together). With 0.42/0.35 um devices clock-to-q rose to 263 ps
against the 250 ps limit. The loop therefore keeps regular PMOS devices.
