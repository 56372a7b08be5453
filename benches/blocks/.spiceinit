* ngspice settings for the hand decks in this folder
set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
