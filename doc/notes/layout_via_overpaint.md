# Vias lost under later metal in the core layout

The first extracted core did not match its schematic: the fingers of many switches came out as separate devices with open drains and sources. The script painted the Metal3 strap and its Via2 cuts over each device, and then painted the Metal3 risers over the straps. In Magic, metal painted over a contact of that metal replaces the contact, so every via under a riser was gone.

The layout script now holds every via back and paints them last in each cell, after all metal. The extracted core then matched the schematic.
