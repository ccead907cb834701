# OTA: adaptive tail biased itself at ff_hot

With no cascode bias the cross mirrors carried nothing, so each rectifier lost its subtraction and
the adaptive loop gain rose to 1 or more. The tail then ran at 19 uA with no ibias at ff_hot. The
rectifier sinks are now cascoded from casc_n, which is off without bias, so no adaptive current
flows unless the reference runs.

Figure from the ota_ac bench at ff_hot, first OTA cut (signoff sim).
