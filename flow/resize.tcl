# Fanout margin for the placement repair

# Buffer every net to 7 loads in this repair alone, so that an antenna diode
# added after global routing leaves it within the library's limit of 8. A
# margin of two deepened the reset tree past its recovery time at slow.
set_max_fanout 7 [current_design]
