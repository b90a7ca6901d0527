* ============================================================================
* host.inc  Host supply, reference and pin sources
* ============================================================================
* The macro's supply has 1 ohm of grid and package in series. The host's
* drivers sit on their own supply, so their current is not the macro's.
Vdd      vdd_src  0  {vdd}
Rdd      vdd_src  vdd 1
Vhost    vdd_host 0  {vdd}

* reference
* 1 uA into the pin from a source of 100 Mohm and 1 pF.
Iref     0 iref  1u
Rref     iref 0  100meg
Cref     iref 0  1p
