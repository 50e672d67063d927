elbalun_pa fit record of the behavioural model, a random envelope at 2.45 GHz

.include benches/chip.inc
.include benches/trim.inc
.include benches/pins.inc

* supply and reference
vbat vbat 0 {vdd}
vict vbat vct 0
iiref vbat IREF 200u

* drive
* rf stays off through the trim search and is switched on with alterparam after it
.param rf=0
* open-circuit peak of the 50 ohm source, random tones up to 40 MHz over 216 cycles after 4 quiet ones,
* -4.5 dBm available at the peak and faded in over 8 cycles, negative where the carrier reverses,
* one point a cycle, written by python3 benches/model.py --pwl
venv env 0 pwl(0 0
+ 1.63265n 0
+ 2.04082n 0.0274136
+ 2.44898n 0.0531417
+ 2.85714n 0.07702
+ 3.26531n 0.0988994
+ 3.67347n 0.118646
+ 4.08163n 0.136139
+ 4.48980n 0.151273
+ 4.89796n 0.163952
+ 5.30612n 0.15475
+ 5.71429n 0.145301
+ 6.12245n 0.135626
+ 6.53061n 0.125747
+ 6.93878n 0.115683
+ 7.34694n 0.105451
+ 7.75510n 0.0950676
+ 8.16327n 0.0845492
+ 8.57143n 0.0739097
+ 8.97959n 0.0631623
+ 9.38776n 0.0523196
+ 9.79592n 0.0413933
+ 10.20408n 0.0303948
+ 10.61224n 0.0193349
+ 11.02041n 0.00822409
+ 11.42857n -0.00292695
+ 11.83673n -0.0141076
+ 12.24490n -0.0253068
+ 12.65306n -0.0365133
+ 13.06122n -0.0477149
+ 13.46939n -0.0588988
+ 13.87755n -0.0700513
+ 14.28571n -0.0811576
+ 14.69388n -0.0922015
+ 15.10204n -0.103166
+ 15.51020n -0.114032
+ 15.91837n -0.124779
+ 16.32653n -0.135386
+ 16.73469n -0.145829
+ 17.14286n -0.156083
+ 17.55102n -0.166121
+ 17.95918n -0.175916
+ 18.36735n -0.185438
+ 18.77551n -0.194654
+ 19.18367n -0.203534
+ 19.59184n -0.212043
+ 20.00000n -0.220146
+ 20.40816n -0.227807
+ 20.81633n -0.234989
+ 21.22449n -0.241656
+ 21.63265n -0.24777
+ 22.04082n -0.253292
+ 22.44898n -0.258186
+ 22.85714n -0.262414
+ 23.26531n -0.26594
+ 23.67347n -0.268728
+ 24.08163n -0.270745
+ 24.48980n -0.271956
+ 24.89796n -0.272332
+ 25.30612n -0.271845
+ 25.71429n -0.270466
+ 26.12245n -0.268175
+ 26.53061n -0.264949
+ 26.93878n -0.260773
+ 27.34694n -0.255632
+ 27.75510n -0.249518
+ 28.16327n -0.242424
+ 28.57143n -0.23435
+ 28.97959n -0.225298
+ 29.38776n -0.215278
+ 29.79592n -0.204302
+ 30.20408n -0.192387
+ 30.61224n -0.179556
+ 31.02041n -0.165837
+ 31.42857n -0.151263
+ 31.83673n -0.135872
+ 32.24490n -0.119706
+ 32.65306n -0.102814
+ 33.06122n -0.0852473
+ 33.46939n -0.0670644
+ 33.87755n -0.0483267
+ 34.28571n -0.0291004
+ 34.69388n -0.00945551
+ 35.10204n 0.010534
+ 35.51020n 0.0307908
+ 35.91837n 0.0512345
+ 36.32653n 0.0717819
+ 36.73469n 0.0923474
+ 37.14286n 0.112844
+ 37.55102n 0.133182
+ 37.95918n 0.153272
+ 38.36735n 0.173023
+ 38.77551n 0.192344
+ 39.18367n 0.211146
+ 39.59184n 0.229338
+ 40.00000n 0.246834
+ 40.40816n 0.263546
+ 40.81633n 0.279391
+ 41.22449n 0.294288
+ 41.63265n 0.30816
+ 42.04082n 0.320933
+ 42.44898n 0.332538
+ 42.85714n 0.34291
+ 43.26531n 0.351989
+ 43.67347n 0.359722
+ 44.08163n 0.36606
+ 44.48980n 0.370962
+ 44.89796n 0.374392
+ 45.30612n 0.376322
+ 45.71429n 0.37673
+ 46.12245n 0.375601
+ 46.53061n 0.372929
+ 46.93878n 0.368714
+ 47.34694n 0.362964
+ 47.75510n 0.355694
+ 48.16327n 0.346927
+ 48.57143n 0.336694
+ 48.97959n 0.325032
+ 49.38776n 0.311986
+ 49.79592n 0.297608
+ 50.20408n 0.281956
+ 50.61224n 0.265096
+ 51.02041n 0.247099
+ 51.42857n 0.228042
+ 51.83673n 0.208007
+ 52.24490n 0.187083
+ 52.65306n 0.16536
+ 53.06122n 0.142936
+ 53.46939n 0.119909
+ 53.87755n 0.0963838
+ 54.28571n 0.0724642
+ 54.69388n 0.0482581
+ 55.10204n 0.0238741
+ 55.51020n -0.000578316
+ 55.91837n -0.0249892
+ 56.32653n -0.0492493
+ 56.73469n -0.0732498
+ 57.14286n -0.0968838
+ 57.55102n -0.120046
+ 57.95918n -0.142634
+ 58.36735n -0.164549
+ 58.77551n -0.185695
+ 59.18367n -0.20598
+ 59.59184n -0.225318
+ 60.00000n -0.243626
+ 60.40816n -0.260828
+ 60.81633n -0.276853
+ 61.22449n -0.291636
+ 61.63265n -0.305121
+ 62.04082n -0.317254
+ 62.44898n -0.327992
+ 62.85714n -0.337297
+ 63.26531n -0.34514
+ 63.67347n -0.351497
+ 64.08163n -0.356353
+ 64.48980n -0.3597
+ 64.89796n -0.361538
+ 65.30612n -0.361873
+ 65.71429n -0.360719
+ 66.12245n -0.358097
+ 66.53061n -0.354035
+ 66.93878n -0.348567
+ 67.34694n -0.341734
+ 67.75510n -0.333583
+ 68.16327n -0.324166
+ 68.57143n -0.31354
+ 68.97959n -0.301768
+ 69.38776n -0.288918
+ 69.79592n -0.275061
+ 70.20408n -0.260272
+ 70.61224n -0.244628
+ 71.02041n -0.228211
+ 71.42857n -0.211103
+ 71.83673n -0.193391
+ 72.24490n -0.175158
+ 72.65306n -0.156493
+ 73.06122n -0.137483
+ 73.46939n -0.118214
+ 73.87755n -0.0987731
+ 74.28571n -0.0792451
+ 74.69388n -0.0597137
+ 75.10204n -0.0402608
+ 75.51020n -0.0209658
+ 75.91837n -0.00190527
+ 76.32653n 0.016847
+ 76.73469n 0.0352207
+ 77.14286n 0.0531492
+ 77.55102n 0.0705697
+ 77.95918n 0.0874236
+ 78.36735n 0.103656
+ 78.77551n 0.119219
+ 79.18367n 0.134065
+ 79.59184n 0.148154
+ 80.00000n 0.161451
+ 80.40816n 0.173925
+ 80.81633n 0.185549
+ 81.22449n 0.196303
+ 81.63265n 0.206168
+ 82.04082n 0.215133
+ 82.44898n 0.223191
+ 82.85714n 0.230337
+ 83.26531n 0.236573
+ 83.67347n 0.241903
+ 84.08163n 0.246336
+ 84.48980n 0.249884
+ 84.89796n 0.252561
+ 85.30612n 0.254386
+ 85.71429n 0.25538
+ 86.12245n 0.255565
+ 86.53061n 0.254969
+ 86.93878n 0.253617
+ 87.34694n 0.25154
+ 87.75510n 0.248767
+ 88.16327n 0.245329
+ 88.57143n 0.241259
+ 88.97959n 0.236589
+ 89.38776n 0.231353
+ 89.79592n 0.225582)
bsrc src 0 v = {rf}*v(env)*sin(2*3.14159265358979*2.45e9*time)
rsrc src rfin 50
rload rfout 0 50

.control
source $ROOT/benches/trim.ctl
alterparam rf=1
reset

save v(rfout) v(env)
tran 10p 89.85n 0 10.2p

set wr_vecnames
set wr_singlescale
wrdata model.txt v(env) v(rfout)
.endc
.end
