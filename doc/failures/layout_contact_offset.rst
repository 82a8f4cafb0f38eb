Switch vias on the gate contact
===============================

In the first drawn switch row the source and drain vias of the switches touched the metal of the
gate contact.

Cause: with one gate contact the kit's transistor generator moves the diffusion off the cell's
centre, and the script placed the source and drain vias on the centre line.

Fix: the script reads the diffusion strip's centre from the contacts that the generator drew and
places the vias there.
