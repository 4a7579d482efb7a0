Design notes
============

Each entry records a design failure met while building the channel, with its cause and the fix that was
made. Figures name the run that showed them.

