d_cosim port loopback
.include $ROOT/build/cosim/wf_ctrl_loopback/wf_ctrl_loopback.spice

* Input patterns
* Steps 0 to 8 set input bit k alone, which the loopback echoes on status[k].
* Steps 9 to 52 set output bit n of {status, magnitude} alone (110 then n).
vin0 in0 0 pwl(0 0 2n 0 2.1n 1 4n 1 4.1n 0 22n 0 22.1n 1 24n 1 24.1n 0 26n 0 26.1n 1 28n 1 28.1n 0 30n 0 30.1n 1 32n 1 32.1n 0 34n 0 34.1n 1 36n 1 36.1n 0 38n 0 38.1n 1 40n 1 40.1n 0 42n 0 42.1n 1 44n 1 44.1n 0 46n 0 46.1n 1 48n 1 48.1n 0 50n 0 50.1n 1 52n 1 52.1n 0 54n 0 54.1n 1 56n 1 56.1n 0 58n 0 58.1n 1 60n 1 60.1n 0 62n 0 62.1n 1 64n 1 64.1n 0 66n 0 66.1n 1 68n 1 68.1n 0 70n 0 70.1n 1 72n 1 72.1n 0 74n 0 74.1n 1 76n 1 76.1n 0 78n 0 78.1n 1 80n 1 80.1n 0 82n 0 82.1n 1 84n 1 84.1n 0 86n 0 86.1n 1 88n 1 88.1n 0 90n 0 90.1n 1 92n 1 92.1n 0 94n 0 94.1n 1 96n 1 96.1n 0 98n 0 98.1n 1 100n 1 100.1n 0 102n 0 102.1n 1 104n 1 104.1n 0 106n 0 106.1n 1)
vin1 in1 0 pwl(0 0 4n 0 4.1n 1 6n 1 6.1n 0 24n 0 24.1n 1 28n 1 28.1n 0 32n 0 32.1n 1 36n 1 36.1n 0 40n 0 40.1n 1 44n 1 44.1n 0 48n 0 48.1n 1 52n 1 52.1n 0 56n 0 56.1n 1 60n 1 60.1n 0 64n 0 64.1n 1 68n 1 68.1n 0 72n 0 72.1n 1 76n 1 76.1n 0 80n 0 80.1n 1 84n 1 84.1n 0 88n 0 88.1n 1 92n 1 92.1n 0 96n 0 96.1n 1 100n 1 100.1n 0 104n 0 104.1n 1)
vin2 in2 0 pwl(0 0 6n 0 6.1n 1 8n 1 8.1n 0 28n 0 28.1n 1 36n 1 36.1n 0 44n 0 44.1n 1 52n 1 52.1n 0 60n 0 60.1n 1 68n 1 68.1n 0 76n 0 76.1n 1 84n 1 84.1n 0 92n 0 92.1n 1 100n 1 100.1n 0)
vin3 in3 0 pwl(0 0 8n 0 8.1n 1 10n 1 10.1n 0 36n 0 36.1n 1 52n 1 52.1n 0 68n 0 68.1n 1 84n 1 84.1n 0 100n 0 100.1n 1)
vin4 in4 0 pwl(0 0 10n 0 10.1n 1 12n 1 12.1n 0 52n 0 52.1n 1 84n 1 84.1n 0)
vin5 in5 0 pwl(0 0 12n 0 12.1n 1 14n 1 14.1n 0 84n 0 84.1n 1)
vin6 in6 0 pwl(0 0 14n 0 14.1n 1 16n 1 16.1n 0)
vin7 in7 0 pwl(0 0 16n 0 16.1n 1 18n 1 18.1n 0 20n 0 20.1n 1)
vin8 in8 0 pwl(0 0 18n 0 18.1n 1)
asense [in0 in1 in2 in3 in4 in5 in6 in7 in8]
+ [digital_in_0 digital_in_1 digital_in_2 digital_in_3 digital_in_4 digital_in_5 digital_in_6 digital_in_7 digital_in_8] sense
.model sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p

* Outputs, lb<n> for bit n of {status, magnitude}
adrive0 [magnitude_0 magnitude_1 magnitude_2 magnitude_3 magnitude_4 magnitude_5 magnitude_6 magnitude_7 magnitude_8 magnitude_9 magnitude_10]
+ [lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10] drive
adrive11 [magnitude_11 magnitude_12 magnitude_13 magnitude_14 magnitude_15 magnitude_16 magnitude_17 magnitude_18 magnitude_19 magnitude_20 magnitude_21]
+ [lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21] drive
adrive22 [magnitude_22 magnitude_23 magnitude_24 magnitude_25 magnitude_26 magnitude_27 status_0 status_1 status_2 status_3 status_4]
+ [lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 lb32] drive
adrive33 [status_5 status_6 status_7 status_8 status_9 status_10 status_11 status_12 status_13 status_14 status_15]
+ [lb33 lb34 lb35 lb36 lb37 lb38 lb39 lb40 lb41 lb42 lb43] drive
.model drive dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 10p 109n
linearize

* Check every output bit at every step
let walked = 0
let checked = 0
let wrong = 0
let step = 0
repeat 53
  let index = floor((2n + 2n * step + 1.5n) / 10p + 0.5)
  let target = step - 9
  if step lt 9
    let target = step + 28
  end
  let bit = 0
  repeat 44
    let level = v(lb$&bit)[index] gt 0.5
    if level ne (bit eq target)
      let wrong = wrong + 1
      echo "wrong: step $&step output bit $&bit reads $&level"
    end
    let checked = checked + 1
    let bit = bit + 1
  end
  let walked = walked + 1
  let step = step + 1
end
echo "bits_walked = $&walked"
echo "bits_checked = $&checked"
echo "wrong_bits = $&wrong"
.endc
.end
