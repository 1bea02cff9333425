* bandwidth: equivalent-time 3 dB bandwidth at out from a ladder of tones

* Fifteen tones of 0.1 Vpp from 0.2 GHz to 4 GHz, each k times the 10 MHz pulse rate plus bin b
* of 64, drive five monitors, three tones each, in bins 1, 4 and 10, where no product of second
* or third order of the three lands on another. A sixth monitor takes the same bins as direct tones
* of b times 156.25 kHz, the reference. Each monitor has the benches' source of 1 kohm with 10 fF,
* and its out carries the pad's 10 pF.
* The tones reach in only from 3 ns before to 2 ns after each pulse. The switch is open between
* pulses, so the held values are the same, and the time step needs to follow the 4 GHz tone only
* inside these windows (design review, R8).
* Each hold starts at 0.45 V, and the first 4 pulses settle hold and out, since one pulse moves 0.9
* of a step or more. The gains after 4 agree with those after 16 within 0.002 dB at ss_cold, ff_cold
* and ff_hot, and after 2 they are up to 0.013 dB off at ff_cold. The next 64 are read at out 1 ns
* before each following pulse. Each tone's gain is its bin's amplitude against the reference's in
* the same bin, so the buffer's own gain cancels.
.param period=100n
vsupply vdd 0 {vdd}
vsample sample 0 pulse(0 {vdd} 5n 30p 30p 0.47n {period})
vwindow window 0 pulse(0 1 2n 1n 1n 4.5n {period})

* 200, 300, 400 MHz
bsource_group1 source_group1 0 v = 0.45 + 0.05 * v(window) * (sin(2 * pi * 200156250 * time + 0) + sin(2 * pi * 300625000 * time + 2.1) + sin(2 * pi * 401562500 * time + 4.2))
rsource_group1 source_group1 in_group1 1k
cin_group1 in_group1 0 10f
xdut_group1 in_group1 sample out_group1 bias_group1 vdd 0 monitor
ibias_group1 vdd bias_group1 2u
cload_group1 out_group1 0 10p

* 600, 800, 1000 MHz
bsource_group2 source_group2 0 v = 0.45 + 0.05 * v(window) * (sin(2 * pi * 600156250 * time + 0) + sin(2 * pi * 800625000 * time + 2.1) + sin(2 * pi * 1001562500 * time + 4.2))
rsource_group2 source_group2 in_group2 1k
cin_group2 in_group2 0 10f
xdut_group2 in_group2 sample out_group2 bias_group2 vdd 0 monitor
ibias_group2 vdd bias_group2 2u
cload_group2 out_group2 0 10p

* 1200, 1400, 1600 MHz
bsource_group3 source_group3 0 v = 0.45 + 0.05 * v(window) * (sin(2 * pi * 1200156250 * time + 0) + sin(2 * pi * 1400625000 * time + 2.1) + sin(2 * pi * 1601562500 * time + 4.2))
rsource_group3 source_group3 in_group3 1k
cin_group3 in_group3 0 10f
xdut_group3 in_group3 sample out_group3 bias_group3 vdd 0 monitor
ibias_group3 vdd bias_group3 2u
cload_group3 out_group3 0 10p

* 1800, 2000, 2500 MHz
bsource_group4 source_group4 0 v = 0.45 + 0.05 * v(window) * (sin(2 * pi * 1800156250 * time + 0) + sin(2 * pi * 2000625000 * time + 2.1) + sin(2 * pi * 2501562500 * time + 4.2))
rsource_group4 source_group4 in_group4 1k
cin_group4 in_group4 0 10f
xdut_group4 in_group4 sample out_group4 bias_group4 vdd 0 monitor
ibias_group4 vdd bias_group4 2u
cload_group4 out_group4 0 10p

* 3000, 3500, 4000 MHz
bsource_group5 source_group5 0 v = 0.45 + 0.05 * v(window) * (sin(2 * pi * 3000156250 * time + 0) + sin(2 * pi * 3500625000 * time + 2.1) + sin(2 * pi * 4001562500 * time + 4.2))
rsource_group5 source_group5 in_group5 1k
cin_group5 in_group5 0 10f
xdut_group5 in_group5 sample out_group5 bias_group5 vdd 0 monitor
ibias_group5 vdd bias_group5 2u
cload_group5 out_group5 0 10p

* reference
bsource_reference source_reference 0 v = 0.45 + 0.05 * v(window) * (sin(2 * pi * 156250 * time + 0) + sin(2 * pi * 625000 * time + 2.1) + sin(2 * pi * 1562500 * time + 4.2))
rsource_reference source_reference in_reference 1k
cin_reference in_reference 0 10f
xdut_reference in_reference sample out_reference bias_reference vdd 0 monitor
ibias_reference vdd bias_reference 2u
cload_reference out_reference 0 10p

.ic v(xdut_group1.hold)=0.45 v(xdut_group2.hold)=0.45 v(xdut_group3.hold)=0.45 v(xdut_group4.hold)=0.45 v(xdut_group5.hold)=0.45 v(xdut_reference.hold)=0.45

.control
set num_threads=1
let settling = 4
let period = 100e-9
let first = 5e-9 + (settling + 1) * period - 1e-9
let stop = first + 63 * period + 1e-9
tran 10p $&stop 0 1n

* bins of the 64 reads
let cosine_group1_1 = 0
let sine_group1_1 = 0
let cosine_group1_4 = 0
let sine_group1_4 = 0
let cosine_group1_10 = 0
let sine_group1_10 = 0
let cosine_group2_1 = 0
let sine_group2_1 = 0
let cosine_group2_4 = 0
let sine_group2_4 = 0
let cosine_group2_10 = 0
let sine_group2_10 = 0
let cosine_group3_1 = 0
let sine_group3_1 = 0
let cosine_group3_4 = 0
let sine_group3_4 = 0
let cosine_group3_10 = 0
let sine_group3_10 = 0
let cosine_group4_1 = 0
let sine_group4_1 = 0
let cosine_group4_4 = 0
let sine_group4_4 = 0
let cosine_group4_10 = 0
let sine_group4_10 = 0
let cosine_group5_1 = 0
let sine_group5_1 = 0
let cosine_group5_4 = 0
let sine_group5_4 = 0
let cosine_group5_10 = 0
let sine_group5_10 = 0
let cosine_reference_1 = 0
let sine_reference_1 = 0
let cosine_reference_4 = 0
let sine_reference_4 = 0
let cosine_reference_10 = 0
let sine_reference_10 = 0
let index = 0
while index < 64
  let read = first + index * period
  meas tran read_group1 find v(out_group1) at=$&read
  meas tran read_group2 find v(out_group2) at=$&read
  meas tran read_group3 find v(out_group3) at=$&read
  meas tran read_group4 find v(out_group4) at=$&read
  meas tran read_group5 find v(out_group5) at=$&read
  meas tran read_reference find v(out_reference) at=$&read
  let phase_1 = 2 * pi * 1 * index / 64
  let phase_4 = 2 * pi * 4 * index / 64
  let phase_10 = 2 * pi * 10 * index / 64
  let cosine_group1_1 = cosine_group1_1 + read_group1 * cos(phase_1)
  let sine_group1_1 = sine_group1_1 + read_group1 * sin(phase_1)
  let cosine_group1_4 = cosine_group1_4 + read_group1 * cos(phase_4)
  let sine_group1_4 = sine_group1_4 + read_group1 * sin(phase_4)
  let cosine_group1_10 = cosine_group1_10 + read_group1 * cos(phase_10)
  let sine_group1_10 = sine_group1_10 + read_group1 * sin(phase_10)
  let cosine_group2_1 = cosine_group2_1 + read_group2 * cos(phase_1)
  let sine_group2_1 = sine_group2_1 + read_group2 * sin(phase_1)
  let cosine_group2_4 = cosine_group2_4 + read_group2 * cos(phase_4)
  let sine_group2_4 = sine_group2_4 + read_group2 * sin(phase_4)
  let cosine_group2_10 = cosine_group2_10 + read_group2 * cos(phase_10)
  let sine_group2_10 = sine_group2_10 + read_group2 * sin(phase_10)
  let cosine_group3_1 = cosine_group3_1 + read_group3 * cos(phase_1)
  let sine_group3_1 = sine_group3_1 + read_group3 * sin(phase_1)
  let cosine_group3_4 = cosine_group3_4 + read_group3 * cos(phase_4)
  let sine_group3_4 = sine_group3_4 + read_group3 * sin(phase_4)
  let cosine_group3_10 = cosine_group3_10 + read_group3 * cos(phase_10)
  let sine_group3_10 = sine_group3_10 + read_group3 * sin(phase_10)
  let cosine_group4_1 = cosine_group4_1 + read_group4 * cos(phase_1)
  let sine_group4_1 = sine_group4_1 + read_group4 * sin(phase_1)
  let cosine_group4_4 = cosine_group4_4 + read_group4 * cos(phase_4)
  let sine_group4_4 = sine_group4_4 + read_group4 * sin(phase_4)
  let cosine_group4_10 = cosine_group4_10 + read_group4 * cos(phase_10)
  let sine_group4_10 = sine_group4_10 + read_group4 * sin(phase_10)
  let cosine_group5_1 = cosine_group5_1 + read_group5 * cos(phase_1)
  let sine_group5_1 = sine_group5_1 + read_group5 * sin(phase_1)
  let cosine_group5_4 = cosine_group5_4 + read_group5 * cos(phase_4)
  let sine_group5_4 = sine_group5_4 + read_group5 * sin(phase_4)
  let cosine_group5_10 = cosine_group5_10 + read_group5 * cos(phase_10)
  let sine_group5_10 = sine_group5_10 + read_group5 * sin(phase_10)
  let cosine_reference_1 = cosine_reference_1 + read_reference * cos(phase_1)
  let sine_reference_1 = sine_reference_1 + read_reference * sin(phase_1)
  let cosine_reference_4 = cosine_reference_4 + read_reference * cos(phase_4)
  let sine_reference_4 = sine_reference_4 + read_reference * sin(phase_4)
  let cosine_reference_10 = cosine_reference_10 + read_reference * cos(phase_10)
  let sine_reference_10 = sine_reference_10 + read_reference * sin(phase_10)
  let index = index + 1
end

* gain of each tone against the reference
let gain_db_0200mhz = 10 * log10((cosine_group1_1^2 + sine_group1_1^2) / (cosine_reference_1^2 + sine_reference_1^2))
let gain_db_0300mhz = 10 * log10((cosine_group1_4^2 + sine_group1_4^2) / (cosine_reference_4^2 + sine_reference_4^2))
let gain_db_0400mhz = 10 * log10((cosine_group1_10^2 + sine_group1_10^2) / (cosine_reference_10^2 + sine_reference_10^2))
let gain_db_0600mhz = 10 * log10((cosine_group2_1^2 + sine_group2_1^2) / (cosine_reference_1^2 + sine_reference_1^2))
let gain_db_0800mhz = 10 * log10((cosine_group2_4^2 + sine_group2_4^2) / (cosine_reference_4^2 + sine_reference_4^2))
let gain_db_1000mhz = 10 * log10((cosine_group2_10^2 + sine_group2_10^2) / (cosine_reference_10^2 + sine_reference_10^2))
let gain_db_1200mhz = 10 * log10((cosine_group3_1^2 + sine_group3_1^2) / (cosine_reference_1^2 + sine_reference_1^2))
let gain_db_1400mhz = 10 * log10((cosine_group3_4^2 + sine_group3_4^2) / (cosine_reference_4^2 + sine_reference_4^2))
let gain_db_1600mhz = 10 * log10((cosine_group3_10^2 + sine_group3_10^2) / (cosine_reference_10^2 + sine_reference_10^2))
let gain_db_1800mhz = 10 * log10((cosine_group4_1^2 + sine_group4_1^2) / (cosine_reference_1^2 + sine_reference_1^2))
let gain_db_2000mhz = 10 * log10((cosine_group4_4^2 + sine_group4_4^2) / (cosine_reference_4^2 + sine_reference_4^2))
let gain_db_2500mhz = 10 * log10((cosine_group4_10^2 + sine_group4_10^2) / (cosine_reference_10^2 + sine_reference_10^2))
let gain_db_3000mhz = 10 * log10((cosine_group5_1^2 + sine_group5_1^2) / (cosine_reference_1^2 + sine_reference_1^2))
let gain_db_3500mhz = 10 * log10((cosine_group5_4^2 + sine_group5_4^2) / (cosine_reference_4^2 + sine_reference_4^2))
let gain_db_4000mhz = 10 * log10((cosine_group5_10^2 + sine_group5_10^2) / (cosine_reference_10^2 + sine_reference_10^2))

* 3 dB point between the first tone below -3 dB and the one before it
compose ladder values 200 300 400 600 800 1000 1200 1400 1600 1800 2000 2500 3000 3500 4000
let gains = ladder
let gains[0] = gain_db_0200mhz
let gains[1] = gain_db_0300mhz
let gains[2] = gain_db_0400mhz
let gains[3] = gain_db_0600mhz
let gains[4] = gain_db_0800mhz
let gains[5] = gain_db_1000mhz
let gains[6] = gain_db_1200mhz
let gains[7] = gain_db_1400mhz
let gains[8] = gain_db_1600mhz
let gains[9] = gain_db_1800mhz
let gains[10] = gain_db_2000mhz
let gains[11] = gain_db_2500mhz
let gains[12] = gain_db_3000mhz
let gains[13] = gain_db_3500mhz
let gains[14] = gain_db_4000mhz
let tone = 1
let found = 0
while tone < 15
  if found = 0
    if gains[tone] < -3
      let found = 1
      if gains[tone - 1] >= -3
        let bw3db_mhz = ladder[tone - 1] + (ladder[tone] - ladder[tone - 1]) * (-3 - gains[tone - 1]) / (gains[tone] - gains[tone - 1])
        print bw3db_mhz
      end
    end
  end
  let tone = tone + 1
end
print gain_db_0200mhz gain_db_0300mhz gain_db_0400mhz gain_db_0600mhz gain_db_0800mhz gain_db_1000mhz gain_db_1200mhz gain_db_1400mhz gain_db_1600mhz gain_db_1800mhz gain_db_2000mhz gain_db_2500mhz gain_db_3000mhz gain_db_3500mhz gain_db_4000mhz
.endc
.end
