elbalun_pa fit record of the behavioural model, a random envelope at 2.45 GHz

.include benches/chip.inc
.include benches/trim.inc

* supply and reference
vbat vbat 0 {vdd}
vict vbat vct 0
iiref vbat IREF 200u

* drive
* rf stays off through the trim search and is switched on with alterparam after it
.param rf=0
* open-circuit peak of the 50 ohm source, random tones up to 40 MHz over 216 cycles after 4 quiet ones,
* 1.5 dBm available at the peak and faded in over 8 cycles, negative where the carrier reverses,
* one point a cycle, written by python3 benches/model.py --pwl
venv env 0 pwl(0 0
+ 1.63265n 0
+ 2.04082n 0.0546974
+ 2.44898n 0.106032
+ 2.85714n 0.153675
+ 3.26531n 0.19733
+ 3.67347n 0.23673
+ 4.08163n 0.271634
+ 4.48980n 0.301829
+ 4.89796n 0.327127
+ 5.30612n 0.308766
+ 5.71429n 0.289913
+ 6.12245n 0.27061
+ 6.53061n 0.250898
+ 6.93878n 0.230817
+ 7.34694n 0.210401
+ 7.75510n 0.189685
+ 8.16327n 0.168698
+ 8.57143n 0.147469
+ 8.97959n 0.126025
+ 9.38776n 0.104391
+ 9.79592n 0.0825906
+ 10.20408n 0.0606457
+ 10.61224n 0.0385781
+ 11.02041n 0.0164092
+ 11.42857n -0.00584004
+ 11.83673n -0.0281483
+ 12.24490n -0.0504938
+ 12.65306n -0.0728536
+ 13.06122n -0.0952037
+ 13.46939n -0.117519
+ 13.87755n -0.139771
+ 14.28571n -0.161931
+ 14.69388n -0.183966
+ 15.10204n -0.205843
+ 15.51020n -0.227523
+ 15.91837n -0.248967
+ 16.32653n -0.27013
+ 16.73469n -0.290966
+ 17.14286n -0.311426
+ 17.55102n -0.331455
+ 17.95918n -0.350999
+ 18.36735n -0.369997
+ 18.77551n -0.388387
+ 19.18367n -0.406104
+ 19.59184n -0.423082
+ 20.00000n -0.439249
+ 20.40816n -0.454535
+ 20.81633n -0.468866
+ 21.22449n -0.482168
+ 21.63265n -0.494366
+ 22.04082n -0.505385
+ 22.44898n -0.515149
+ 22.85714n -0.523585
+ 23.26531n -0.530621
+ 23.67347n -0.536184
+ 24.08163n -0.540207
+ 24.48980n -0.542624
+ 24.89796n -0.543375
+ 25.30612n -0.542401
+ 25.71429n -0.539652
+ 26.12245n -0.535079
+ 26.53061n -0.528643
+ 26.93878n -0.52031
+ 27.34694n -0.510053
+ 27.75510n -0.497853
+ 28.16327n -0.483699
+ 28.57143n -0.467589
+ 28.97959n -0.44953
+ 29.38776n -0.429537
+ 29.79592n -0.407636
+ 30.20408n -0.383862
+ 30.61224n -0.358261
+ 31.02041n -0.330889
+ 31.42857n -0.30181
+ 31.83673n -0.2711
+ 32.24490n -0.238845
+ 32.65306n -0.20514
+ 33.06122n -0.170091
+ 33.46939n -0.133811
+ 33.87755n -0.0964245
+ 34.28571n -0.0580629
+ 34.69388n -0.0188662
+ 35.10204n 0.0210181
+ 35.51020n 0.0614358
+ 35.91837n 0.102226
+ 36.32653n 0.143224
+ 36.73469n 0.184257
+ 37.14286n 0.225153
+ 37.55102n 0.265733
+ 37.95918n 0.305817
+ 38.36735n 0.345225
+ 38.77551n 0.383777
+ 39.18367n 0.421291
+ 39.59184n 0.45759
+ 40.00000n 0.492498
+ 40.40816n 0.525843
+ 40.81633n 0.557458
+ 41.22449n 0.587182
+ 41.63265n 0.61486
+ 42.04082n 0.640346
+ 42.44898n 0.6635
+ 42.85714n 0.684195
+ 43.26531n 0.70231
+ 43.67347n 0.717739
+ 44.08163n 0.730386
+ 44.48980n 0.740167
+ 44.89796n 0.747011
+ 45.30612n 0.750861
+ 45.71429n 0.751675
+ 46.12245n 0.749423
+ 46.53061n 0.744092
+ 46.93878n 0.735682
+ 47.34694n 0.724209
+ 47.75510n 0.709703
+ 48.16327n 0.692211
+ 48.57143n 0.671793
+ 48.97959n 0.648524
+ 49.38776n 0.622493
+ 49.79592n 0.593805
+ 50.20408n 0.562576
+ 50.61224n 0.528936
+ 51.02041n 0.493027
+ 51.42857n 0.455003
+ 51.83673n 0.415029
+ 52.24490n 0.373279
+ 52.65306n 0.329937
+ 53.06122n 0.285194
+ 53.46939n 0.239251
+ 53.87755n 0.192311
+ 54.28571n 0.144585
+ 54.69388n 0.0962876
+ 55.10204n 0.047635
+ 55.51020n -0.00115389
+ 55.91837n -0.0498601
+ 56.32653n -0.0982652
+ 56.73469n -0.146153
+ 57.14286n -0.193309
+ 57.55102n -0.239524
+ 57.95918n -0.284593
+ 58.36735n -0.328319
+ 58.77551n -0.370511
+ 59.18367n -0.410985
+ 59.59184n -0.449568
+ 60.00000n -0.486098
+ 60.40816n -0.52042
+ 60.81633n -0.552394
+ 61.22449n -0.581891
+ 61.63265n -0.608796
+ 62.04082n -0.633005
+ 62.44898n -0.65443
+ 62.85714n -0.672996
+ 63.26531n -0.688644
+ 63.67347n -0.701328
+ 64.08163n -0.711017
+ 64.48980n -0.717696
+ 64.89796n -0.721362
+ 65.30612n -0.722031
+ 65.71429n -0.719728
+ 66.12245n -0.714497
+ 66.53061n -0.706393
+ 66.93878n -0.695483
+ 67.34694n -0.68185
+ 67.75510n -0.665586
+ 68.16327n -0.646795
+ 68.57143n -0.625594
+ 68.97959n -0.602107
+ 69.38776n -0.576468
+ 69.79592n -0.548819
+ 70.20408n -0.51931
+ 70.61224n -0.488097
+ 71.02041n -0.45534
+ 71.42857n -0.421207
+ 71.83673n -0.385865
+ 72.24490n -0.349487
+ 72.65306n -0.312245
+ 73.06122n -0.274315
+ 73.46939n -0.235868
+ 73.87755n -0.197078
+ 74.28571n -0.158115
+ 74.69388n -0.119145
+ 75.10204n -0.0803309
+ 75.51020n -0.0418322
+ 75.91837n -0.00380152
+ 76.32653n 0.0336142
+ 76.73469n 0.0702745
+ 77.14286n 0.106047
+ 77.55102n 0.140805
+ 77.95918n 0.174433
+ 78.36735n 0.206822
+ 78.77551n 0.237872
+ 79.18367n 0.267494
+ 79.59184n 0.295606
+ 80.00000n 0.322138
+ 80.40816n 0.347026
+ 80.81633n 0.37022
+ 81.22449n 0.391675
+ 81.63265n 0.411359
+ 82.04082n 0.429247
+ 82.44898n 0.445324
+ 82.85714n 0.459583
+ 83.26531n 0.472026
+ 83.67347n 0.482661
+ 84.08163n 0.491505
+ 84.48980n 0.498583
+ 84.89796n 0.503925
+ 85.30612n 0.507566
+ 85.71429n 0.509549
+ 86.12245n 0.50992
+ 86.53061n 0.50873
+ 86.93878n 0.506033
+ 87.34694n 0.501888
+ 87.75510n 0.496355
+ 88.16327n 0.489496
+ 88.57143n 0.481375
+ 88.97959n 0.472058
+ 89.38776n 0.461609
+ 89.79592n 0.450095)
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
