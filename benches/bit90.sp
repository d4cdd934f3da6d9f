nisku whole chain, 32 states from 9 to 15 GHz
.include benches/chain_pins.spice

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.sp lin 121 9e9 15e9

.control
set wr_singlescale
set wr_vecnames
* the other bits' states move the 90 degree step at the band edges, so all 32 states are swept
foreach b180 0 1
  alterparam b180=$b180
  foreach b90 0 1
    alterparam b90=$b90
    foreach b45 0 1
      alterparam b45=$b45
      foreach b22 0 1
        alterparam b22=$b22
        foreach b11 0 1
          alterparam b11=$b11
          reset
          run
          set name = band_{$b180}{$b90}{$b45}{$b22}{$b11}.txt
          wrdata $name s_1_1 s_2_1 s_1_2 s_2_2
          destroy
        end
      end
    end
  end
end
.endc
.end
