# OTA: wide single fingers lost current

A 24 um single-finger PMOS in the first OTA cut carried less current than an 8 um one at the same
bias, which points at the model's width range. Every OTA device now has fingers of at most 5 um.

Seen in characterisation runs of the first OTA cut at tt (signoff sim, scratch decks).
