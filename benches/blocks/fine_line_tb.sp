fine_line_tb code sweep of fine_line and tile_buffer at 5.0 GHz
* ------------------------------------------------------------------------------
* fine_line_tb.sp   code sweep through fine line and tile buffer
* ------------------------------------------------------------------------------
* Codes step every 6 reference cycles and change 20 ps into a window.
* Windows 0 to 127 hold both codes at the window number, and windows 128
* to 133 hold rise and fall at 64/64, 0/64, 127/64, 64/0, 64/127 and
* 64/64. Delays are taken from the input edges of the third cycle of a
* window, which have settled and reach the tile before the window ends
* at every corner.
*
* The deck is set up for tt. For ss use 7nm_SS.pm, vdd 0.665, 125 C and
* cap_scale and res_scale 1.2, and for ff use 7nm_FF.pm, vdd 0.735,
* -40 C and 0.8.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/junction.inc
.include ../../circuits/fine_stage.sp
.include ../../circuits/fine_line.sp
.include ../../circuits/tile_buffer.sp

.param vdd=0.700 cap_scale=1.0 res_scale=1.0 wire_scale=1.0
.temp 25

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------
Vsupply  vdd  0    {vdd}
Vclock   src  0    pulse(0 {vdd} 50p 15p 15p 75p 200p)
Rsource  src  in   200

Xfine    in rise0 rise1 rise2 rise3 rise4 rise5 rise6
+        fall0 fall1 fall2 fall3 fall4 fall5 fall6 line vdd 0 fine_line
Xbuffer  line tile vdd 0 tile_buffer
Ctile    tile 0    {40f*cap_scale}

* ------------------------------------------------------------------------------
* Code bits
* ------------------------------------------------------------------------------
Vrise0   rise0 0 pwl(0 0 1.220n 0 1.230n {vdd} 2.420n {vdd} 2.430n 0 3.620n 0 3.630n {vdd} 
+ 4.820n {vdd} 4.830n 0 6.020n 0 6.030n {vdd} 7.220n {vdd} 7.230n 0 8.420n 0 8.430n {vdd} 
+ 9.620n {vdd} 9.630n 0 10.820n 0 10.830n {vdd} 12.020n {vdd} 12.030n 0 13.220n 0 13.230n {vdd} 
+ 14.420n {vdd} 14.430n 0 15.620n 0 15.630n {vdd} 16.820n {vdd} 16.830n 0 18.020n 0 18.030n {vdd} 
+ 19.220n {vdd} 19.230n 0 20.420n 0 20.430n {vdd} 21.620n {vdd} 21.630n 0 22.820n 0 22.830n {vdd} 
+ 24.020n {vdd} 24.030n 0 25.220n 0 25.230n {vdd} 26.420n {vdd} 26.430n 0 27.620n 0 27.630n {vdd} 
+ 28.820n {vdd} 28.830n 0 30.020n 0 30.030n {vdd} 31.220n {vdd} 31.230n 0 32.420n 0 32.430n {vdd} 
+ 33.620n {vdd} 33.630n 0 34.820n 0 34.830n {vdd} 36.020n {vdd} 36.030n 0 37.220n 0 37.230n {vdd} 
+ 38.420n {vdd} 38.430n 0 39.620n 0 39.630n {vdd} 40.820n {vdd} 40.830n 0 42.020n 0 42.030n {vdd} 
+ 43.220n {vdd} 43.230n 0 44.420n 0 44.430n {vdd} 45.620n {vdd} 45.630n 0 46.820n 0 46.830n {vdd} 
+ 48.020n {vdd} 48.030n 0 49.220n 0 49.230n {vdd} 50.420n {vdd} 50.430n 0 51.620n 0 51.630n {vdd} 
+ 52.820n {vdd} 52.830n 0 54.020n 0 54.030n {vdd} 55.220n {vdd} 55.230n 0 56.420n 0 56.430n {vdd} 
+ 57.620n {vdd} 57.630n 0 58.820n 0 58.830n {vdd} 60.020n {vdd} 60.030n 0 61.220n 0 61.230n {vdd} 
+ 62.420n {vdd} 62.430n 0 63.620n 0 63.630n {vdd} 64.820n {vdd} 64.830n 0 66.020n 0 66.030n {vdd} 
+ 67.220n {vdd} 67.230n 0 68.420n 0 68.430n {vdd} 69.620n {vdd} 69.630n 0 70.820n 0 70.830n {vdd} 
+ 72.020n {vdd} 72.030n 0 73.220n 0 73.230n {vdd} 74.420n {vdd} 74.430n 0 75.620n 0 75.630n {vdd} 
+ 76.820n {vdd} 76.830n 0 78.020n 0 78.030n {vdd} 79.220n {vdd} 79.230n 0 80.420n 0 80.430n {vdd} 
+ 81.620n {vdd} 81.630n 0 82.820n 0 82.830n {vdd} 84.020n {vdd} 84.030n 0 85.220n 0 85.230n {vdd} 
+ 86.420n {vdd} 86.430n 0 87.620n 0 87.630n {vdd} 88.820n {vdd} 88.830n 0 90.020n 0 90.030n {vdd} 
+ 91.220n {vdd} 91.230n 0 92.420n 0 92.430n {vdd} 93.620n {vdd} 93.630n 0 94.820n 0 94.830n {vdd} 
+ 96.020n {vdd} 96.030n 0 97.220n 0 97.230n {vdd} 98.420n {vdd} 98.430n 0 99.620n 0 99.630n {vdd} 
+ 100.820n {vdd} 100.830n 0 102.020n 0 102.030n {vdd} 103.220n {vdd} 103.230n 0 
+ 104.420n 0 104.430n {vdd} 105.620n {vdd} 105.630n 0 106.820n 0 106.830n {vdd} 
+ 108.020n {vdd} 108.030n 0 109.220n 0 109.230n {vdd} 110.420n {vdd} 110.430n 0 
+ 111.620n 0 111.630n {vdd} 112.820n {vdd} 112.830n 0 114.020n 0 114.030n {vdd} 
+ 115.220n {vdd} 115.230n 0 116.420n 0 116.430n {vdd} 117.620n {vdd} 117.630n 0 
+ 118.820n 0 118.830n {vdd} 120.020n {vdd} 120.030n 0 121.220n 0 121.230n {vdd} 
+ 122.420n {vdd} 122.430n 0 123.620n 0 123.630n {vdd} 124.820n {vdd} 124.830n 0 
+ 126.020n 0 126.030n {vdd} 127.220n {vdd} 127.230n 0 128.420n 0 128.430n {vdd} 
+ 129.620n {vdd} 129.630n 0 130.820n 0 130.830n {vdd} 132.020n {vdd} 132.030n 0 
+ 133.220n 0 133.230n {vdd} 134.420n {vdd} 134.430n 0 135.620n 0 135.630n {vdd} 
+ 136.820n {vdd} 136.830n 0 138.020n 0 138.030n {vdd} 139.220n {vdd} 139.230n 0 
+ 140.420n 0 140.430n {vdd} 141.620n {vdd} 141.630n 0 142.820n 0 142.830n {vdd} 
+ 144.020n {vdd} 144.030n 0 145.220n 0 145.230n {vdd} 146.420n {vdd} 146.430n 0 
+ 147.620n 0 147.630n {vdd} 148.820n {vdd} 148.830n 0 150.020n 0 150.030n {vdd} 
+ 151.220n {vdd} 151.230n 0 152.420n 0 152.430n {vdd} 153.620n {vdd} 153.630n 0 
+ 156.020n 0 156.030n {vdd} 157.220n {vdd} 157.230n 0)
Vrise1   rise1 0 pwl(0 0 2.420n 0 2.430n {vdd} 4.820n {vdd} 4.830n 0 7.220n 0 7.230n {vdd} 
+ 9.620n {vdd} 9.630n 0 12.020n 0 12.030n {vdd} 14.420n {vdd} 14.430n 0 16.820n 0 16.830n {vdd} 
+ 19.220n {vdd} 19.230n 0 21.620n 0 21.630n {vdd} 24.020n {vdd} 24.030n 0 26.420n 0 26.430n {vdd} 
+ 28.820n {vdd} 28.830n 0 31.220n 0 31.230n {vdd} 33.620n {vdd} 33.630n 0 36.020n 0 36.030n {vdd} 
+ 38.420n {vdd} 38.430n 0 40.820n 0 40.830n {vdd} 43.220n {vdd} 43.230n 0 45.620n 0 45.630n {vdd} 
+ 48.020n {vdd} 48.030n 0 50.420n 0 50.430n {vdd} 52.820n {vdd} 52.830n 0 55.220n 0 55.230n {vdd} 
+ 57.620n {vdd} 57.630n 0 60.020n 0 60.030n {vdd} 62.420n {vdd} 62.430n 0 64.820n 0 64.830n {vdd} 
+ 67.220n {vdd} 67.230n 0 69.620n 0 69.630n {vdd} 72.020n {vdd} 72.030n 0 74.420n 0 74.430n {vdd} 
+ 76.820n {vdd} 76.830n 0 79.220n 0 79.230n {vdd} 81.620n {vdd} 81.630n 0 84.020n 0 84.030n {vdd} 
+ 86.420n {vdd} 86.430n 0 88.820n 0 88.830n {vdd} 91.220n {vdd} 91.230n 0 93.620n 0 93.630n {vdd} 
+ 96.020n {vdd} 96.030n 0 98.420n 0 98.430n {vdd} 100.820n {vdd} 100.830n 0 
+ 103.220n 0 103.230n {vdd} 105.620n {vdd} 105.630n 0 108.020n 0 108.030n {vdd} 
+ 110.420n {vdd} 110.430n 0 112.820n 0 112.830n {vdd} 115.220n {vdd} 115.230n 0 
+ 117.620n 0 117.630n {vdd} 120.020n {vdd} 120.030n 0 122.420n 0 122.430n {vdd} 
+ 124.820n {vdd} 124.830n 0 127.220n 0 127.230n {vdd} 129.620n {vdd} 129.630n 0 
+ 132.020n 0 132.030n {vdd} 134.420n {vdd} 134.430n 0 136.820n 0 136.830n {vdd} 
+ 139.220n {vdd} 139.230n 0 141.620n 0 141.630n {vdd} 144.020n {vdd} 144.030n 0 
+ 146.420n 0 146.430n {vdd} 148.820n {vdd} 148.830n 0 151.220n 0 151.230n {vdd} 
+ 153.620n {vdd} 153.630n 0 156.020n 0 156.030n {vdd} 157.220n {vdd} 157.230n 0)
Vrise2   rise2 0 pwl(0 0 4.820n 0 4.830n {vdd} 9.620n {vdd} 9.630n 0 14.420n 0 14.430n {vdd} 
+ 19.220n {vdd} 19.230n 0 24.020n 0 24.030n {vdd} 28.820n {vdd} 28.830n 0 33.620n 0 33.630n {vdd} 
+ 38.420n {vdd} 38.430n 0 43.220n 0 43.230n {vdd} 48.020n {vdd} 48.030n 0 52.820n 0 52.830n {vdd} 
+ 57.620n {vdd} 57.630n 0 62.420n 0 62.430n {vdd} 67.220n {vdd} 67.230n 0 72.020n 0 72.030n {vdd} 
+ 76.820n {vdd} 76.830n 0 81.620n 0 81.630n {vdd} 86.420n {vdd} 86.430n 0 91.220n 0 91.230n {vdd} 
+ 96.020n {vdd} 96.030n 0 100.820n 0 100.830n {vdd} 105.620n {vdd} 105.630n 0 
+ 110.420n 0 110.430n {vdd} 115.220n {vdd} 115.230n 0 120.020n 0 120.030n {vdd} 
+ 124.820n {vdd} 124.830n 0 129.620n 0 129.630n {vdd} 134.420n {vdd} 134.430n 0 
+ 139.220n 0 139.230n {vdd} 144.020n {vdd} 144.030n 0 148.820n 0 148.830n {vdd} 
+ 153.620n {vdd} 153.630n 0 156.020n 0 156.030n {vdd} 157.220n {vdd} 157.230n 0)
Vrise3   rise3 0 pwl(0 0 9.620n 0 9.630n {vdd} 19.220n {vdd} 19.230n 0 28.820n 0 28.830n {vdd} 
+ 38.420n {vdd} 38.430n 0 48.020n 0 48.030n {vdd} 57.620n {vdd} 57.630n 0 67.220n 0 67.230n {vdd} 
+ 76.820n {vdd} 76.830n 0 86.420n 0 86.430n {vdd} 96.020n {vdd} 96.030n 0 105.620n 0 105.630n {vdd} 
+ 115.220n {vdd} 115.230n 0 124.820n 0 124.830n {vdd} 134.420n {vdd} 134.430n 0 
+ 144.020n 0 144.030n {vdd} 153.620n {vdd} 153.630n 0 156.020n 0 156.030n {vdd} 
+ 157.220n {vdd} 157.230n 0)
Vrise4   rise4 0 pwl(0 0 19.220n 0 19.230n {vdd} 38.420n {vdd} 38.430n 0 57.620n 0 57.630n {vdd} 
+ 76.820n {vdd} 76.830n 0 96.020n 0 96.030n {vdd} 115.220n {vdd} 115.230n 0 
+ 134.420n 0 134.430n {vdd} 153.620n {vdd} 153.630n 0 156.020n 0 156.030n {vdd} 
+ 157.220n {vdd} 157.230n 0)
Vrise5   rise5 0 pwl(0 0 38.420n 0 38.430n {vdd} 76.820n {vdd} 76.830n 0 115.220n 0 115.230n {vdd} 
+ 153.620n {vdd} 153.630n 0 156.020n 0 156.030n {vdd} 157.220n {vdd} 157.230n 0)
Vrise6   rise6 0 pwl(0 0 76.820n 0 76.830n {vdd} 154.820n {vdd} 154.830n 0 156.020n 0 156.030n {vdd})
Vfall0   fall0 0 pwl(0 0 1.220n 0 1.230n {vdd} 2.420n {vdd} 2.430n 0 3.620n 0 3.630n {vdd} 
+ 4.820n {vdd} 4.830n 0 6.020n 0 6.030n {vdd} 7.220n {vdd} 7.230n 0 8.420n 0 8.430n {vdd} 
+ 9.620n {vdd} 9.630n 0 10.820n 0 10.830n {vdd} 12.020n {vdd} 12.030n 0 13.220n 0 13.230n {vdd} 
+ 14.420n {vdd} 14.430n 0 15.620n 0 15.630n {vdd} 16.820n {vdd} 16.830n 0 18.020n 0 18.030n {vdd} 
+ 19.220n {vdd} 19.230n 0 20.420n 0 20.430n {vdd} 21.620n {vdd} 21.630n 0 22.820n 0 22.830n {vdd} 
+ 24.020n {vdd} 24.030n 0 25.220n 0 25.230n {vdd} 26.420n {vdd} 26.430n 0 27.620n 0 27.630n {vdd} 
+ 28.820n {vdd} 28.830n 0 30.020n 0 30.030n {vdd} 31.220n {vdd} 31.230n 0 32.420n 0 32.430n {vdd} 
+ 33.620n {vdd} 33.630n 0 34.820n 0 34.830n {vdd} 36.020n {vdd} 36.030n 0 37.220n 0 37.230n {vdd} 
+ 38.420n {vdd} 38.430n 0 39.620n 0 39.630n {vdd} 40.820n {vdd} 40.830n 0 42.020n 0 42.030n {vdd} 
+ 43.220n {vdd} 43.230n 0 44.420n 0 44.430n {vdd} 45.620n {vdd} 45.630n 0 46.820n 0 46.830n {vdd} 
+ 48.020n {vdd} 48.030n 0 49.220n 0 49.230n {vdd} 50.420n {vdd} 50.430n 0 51.620n 0 51.630n {vdd} 
+ 52.820n {vdd} 52.830n 0 54.020n 0 54.030n {vdd} 55.220n {vdd} 55.230n 0 56.420n 0 56.430n {vdd} 
+ 57.620n {vdd} 57.630n 0 58.820n 0 58.830n {vdd} 60.020n {vdd} 60.030n 0 61.220n 0 61.230n {vdd} 
+ 62.420n {vdd} 62.430n 0 63.620n 0 63.630n {vdd} 64.820n {vdd} 64.830n 0 66.020n 0 66.030n {vdd} 
+ 67.220n {vdd} 67.230n 0 68.420n 0 68.430n {vdd} 69.620n {vdd} 69.630n 0 70.820n 0 70.830n {vdd} 
+ 72.020n {vdd} 72.030n 0 73.220n 0 73.230n {vdd} 74.420n {vdd} 74.430n 0 75.620n 0 75.630n {vdd} 
+ 76.820n {vdd} 76.830n 0 78.020n 0 78.030n {vdd} 79.220n {vdd} 79.230n 0 80.420n 0 80.430n {vdd} 
+ 81.620n {vdd} 81.630n 0 82.820n 0 82.830n {vdd} 84.020n {vdd} 84.030n 0 85.220n 0 85.230n {vdd} 
+ 86.420n {vdd} 86.430n 0 87.620n 0 87.630n {vdd} 88.820n {vdd} 88.830n 0 90.020n 0 90.030n {vdd} 
+ 91.220n {vdd} 91.230n 0 92.420n 0 92.430n {vdd} 93.620n {vdd} 93.630n 0 94.820n 0 94.830n {vdd} 
+ 96.020n {vdd} 96.030n 0 97.220n 0 97.230n {vdd} 98.420n {vdd} 98.430n 0 99.620n 0 99.630n {vdd} 
+ 100.820n {vdd} 100.830n 0 102.020n 0 102.030n {vdd} 103.220n {vdd} 103.230n 0 
+ 104.420n 0 104.430n {vdd} 105.620n {vdd} 105.630n 0 106.820n 0 106.830n {vdd} 
+ 108.020n {vdd} 108.030n 0 109.220n 0 109.230n {vdd} 110.420n {vdd} 110.430n 0 
+ 111.620n 0 111.630n {vdd} 112.820n {vdd} 112.830n 0 114.020n 0 114.030n {vdd} 
+ 115.220n {vdd} 115.230n 0 116.420n 0 116.430n {vdd} 117.620n {vdd} 117.630n 0 
+ 118.820n 0 118.830n {vdd} 120.020n {vdd} 120.030n 0 121.220n 0 121.230n {vdd} 
+ 122.420n {vdd} 122.430n 0 123.620n 0 123.630n {vdd} 124.820n {vdd} 124.830n 0 
+ 126.020n 0 126.030n {vdd} 127.220n {vdd} 127.230n 0 128.420n 0 128.430n {vdd} 
+ 129.620n {vdd} 129.630n 0 130.820n 0 130.830n {vdd} 132.020n {vdd} 132.030n 0 
+ 133.220n 0 133.230n {vdd} 134.420n {vdd} 134.430n 0 135.620n 0 135.630n {vdd} 
+ 136.820n {vdd} 136.830n 0 138.020n 0 138.030n {vdd} 139.220n {vdd} 139.230n 0 
+ 140.420n 0 140.430n {vdd} 141.620n {vdd} 141.630n 0 142.820n 0 142.830n {vdd} 
+ 144.020n {vdd} 144.030n 0 145.220n 0 145.230n {vdd} 146.420n {vdd} 146.430n 0 
+ 147.620n 0 147.630n {vdd} 148.820n {vdd} 148.830n 0 150.020n 0 150.030n {vdd} 
+ 151.220n {vdd} 151.230n 0 152.420n 0 152.430n {vdd} 153.620n {vdd} 153.630n 0 
+ 158.420n 0 158.430n {vdd} 159.620n {vdd} 159.630n 0)
Vfall1   fall1 0 pwl(0 0 2.420n 0 2.430n {vdd} 4.820n {vdd} 4.830n 0 7.220n 0 7.230n {vdd} 
+ 9.620n {vdd} 9.630n 0 12.020n 0 12.030n {vdd} 14.420n {vdd} 14.430n 0 16.820n 0 16.830n {vdd} 
+ 19.220n {vdd} 19.230n 0 21.620n 0 21.630n {vdd} 24.020n {vdd} 24.030n 0 26.420n 0 26.430n {vdd} 
+ 28.820n {vdd} 28.830n 0 31.220n 0 31.230n {vdd} 33.620n {vdd} 33.630n 0 36.020n 0 36.030n {vdd} 
+ 38.420n {vdd} 38.430n 0 40.820n 0 40.830n {vdd} 43.220n {vdd} 43.230n 0 45.620n 0 45.630n {vdd} 
+ 48.020n {vdd} 48.030n 0 50.420n 0 50.430n {vdd} 52.820n {vdd} 52.830n 0 55.220n 0 55.230n {vdd} 
+ 57.620n {vdd} 57.630n 0 60.020n 0 60.030n {vdd} 62.420n {vdd} 62.430n 0 64.820n 0 64.830n {vdd} 
+ 67.220n {vdd} 67.230n 0 69.620n 0 69.630n {vdd} 72.020n {vdd} 72.030n 0 74.420n 0 74.430n {vdd} 
+ 76.820n {vdd} 76.830n 0 79.220n 0 79.230n {vdd} 81.620n {vdd} 81.630n 0 84.020n 0 84.030n {vdd} 
+ 86.420n {vdd} 86.430n 0 88.820n 0 88.830n {vdd} 91.220n {vdd} 91.230n 0 93.620n 0 93.630n {vdd} 
+ 96.020n {vdd} 96.030n 0 98.420n 0 98.430n {vdd} 100.820n {vdd} 100.830n 0 
+ 103.220n 0 103.230n {vdd} 105.620n {vdd} 105.630n 0 108.020n 0 108.030n {vdd} 
+ 110.420n {vdd} 110.430n 0 112.820n 0 112.830n {vdd} 115.220n {vdd} 115.230n 0 
+ 117.620n 0 117.630n {vdd} 120.020n {vdd} 120.030n 0 122.420n 0 122.430n {vdd} 
+ 124.820n {vdd} 124.830n 0 127.220n 0 127.230n {vdd} 129.620n {vdd} 129.630n 0 
+ 132.020n 0 132.030n {vdd} 134.420n {vdd} 134.430n 0 136.820n 0 136.830n {vdd} 
+ 139.220n {vdd} 139.230n 0 141.620n 0 141.630n {vdd} 144.020n {vdd} 144.030n 0 
+ 146.420n 0 146.430n {vdd} 148.820n {vdd} 148.830n 0 151.220n 0 151.230n {vdd} 
+ 153.620n {vdd} 153.630n 0 158.420n 0 158.430n {vdd} 159.620n {vdd} 159.630n 0)
Vfall2   fall2 0 pwl(0 0 4.820n 0 4.830n {vdd} 9.620n {vdd} 9.630n 0 14.420n 0 14.430n {vdd} 
+ 19.220n {vdd} 19.230n 0 24.020n 0 24.030n {vdd} 28.820n {vdd} 28.830n 0 33.620n 0 33.630n {vdd} 
+ 38.420n {vdd} 38.430n 0 43.220n 0 43.230n {vdd} 48.020n {vdd} 48.030n 0 52.820n 0 52.830n {vdd} 
+ 57.620n {vdd} 57.630n 0 62.420n 0 62.430n {vdd} 67.220n {vdd} 67.230n 0 72.020n 0 72.030n {vdd} 
+ 76.820n {vdd} 76.830n 0 81.620n 0 81.630n {vdd} 86.420n {vdd} 86.430n 0 91.220n 0 91.230n {vdd} 
+ 96.020n {vdd} 96.030n 0 100.820n 0 100.830n {vdd} 105.620n {vdd} 105.630n 0 
+ 110.420n 0 110.430n {vdd} 115.220n {vdd} 115.230n 0 120.020n 0 120.030n {vdd} 
+ 124.820n {vdd} 124.830n 0 129.620n 0 129.630n {vdd} 134.420n {vdd} 134.430n 0 
+ 139.220n 0 139.230n {vdd} 144.020n {vdd} 144.030n 0 148.820n 0 148.830n {vdd} 
+ 153.620n {vdd} 153.630n 0 158.420n 0 158.430n {vdd} 159.620n {vdd} 159.630n 0)
Vfall3   fall3 0 pwl(0 0 9.620n 0 9.630n {vdd} 19.220n {vdd} 19.230n 0 28.820n 0 28.830n {vdd} 
+ 38.420n {vdd} 38.430n 0 48.020n 0 48.030n {vdd} 57.620n {vdd} 57.630n 0 67.220n 0 67.230n {vdd} 
+ 76.820n {vdd} 76.830n 0 86.420n 0 86.430n {vdd} 96.020n {vdd} 96.030n 0 105.620n 0 105.630n {vdd} 
+ 115.220n {vdd} 115.230n 0 124.820n 0 124.830n {vdd} 134.420n {vdd} 134.430n 0 
+ 144.020n 0 144.030n {vdd} 153.620n {vdd} 153.630n 0 158.420n 0 158.430n {vdd} 
+ 159.620n {vdd} 159.630n 0)
Vfall4   fall4 0 pwl(0 0 19.220n 0 19.230n {vdd} 38.420n {vdd} 38.430n 0 57.620n 0 57.630n {vdd} 
+ 76.820n {vdd} 76.830n 0 96.020n 0 96.030n {vdd} 115.220n {vdd} 115.230n 0 
+ 134.420n 0 134.430n {vdd} 153.620n {vdd} 153.630n 0 158.420n 0 158.430n {vdd} 
+ 159.620n {vdd} 159.630n 0)
Vfall5   fall5 0 pwl(0 0 38.420n 0 38.430n {vdd} 76.820n {vdd} 76.830n 0 115.220n 0 115.230n {vdd} 
+ 153.620n {vdd} 153.630n 0 158.420n 0 158.430n {vdd} 159.620n {vdd} 159.630n 0)
Vfall6   fall6 0 pwl(0 0 76.820n 0 76.830n {vdd} 157.220n {vdd} 157.230n 0 158.420n 0 158.430n {vdd})

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The nodeset is needed at ff, where the operating point of the long
* starved chain fails from a zero start.
.nodeset v(in)=0 v(line)=0 v(tile)={vdd} v(xbuffer.buf1)={vdd} v(xbuffer.buf2)=0
+ v(xbuffer.buf3)={vdd} v(xbuffer.buf4)=0 v(xfine.stage1)={vdd} v(xfine.xstage1.up)={vdd}
+ v(xfine.xstage1.dn)=0 v(xfine.stage2)=0 v(xfine.xstage2.up)={vdd} v(xfine.xstage2.dn)=0
+ v(xfine.stage3)={vdd} v(xfine.xstage3.up)={vdd} v(xfine.xstage3.dn)=0 v(xfine.stage4)=0
+ v(xfine.xstage4.up)={vdd} v(xfine.xstage4.dn)=0 v(xfine.stage5)={vdd} v(xfine.xstage5.up)={vdd}
+ v(xfine.xstage5.dn)=0 v(xfine.stage6)=0 v(xfine.xstage6.up)={vdd} v(xfine.xstage6.dn)=0
+ v(xfine.stage7)={vdd} v(xfine.xstage7.up)={vdd} v(xfine.xstage7.dn)=0 v(xfine.stage8)=0
+ v(xfine.xstage8.up)={vdd} v(xfine.xstage8.dn)=0 v(xfine.stage9)={vdd} v(xfine.xstage9.up)={vdd}
+ v(xfine.xstage9.dn)=0 v(xfine.stage10)=0 v(xfine.xstage10.up)={vdd} v(xfine.xstage10.dn)=0
+ v(xfine.stage11)={vdd} v(xfine.xstage11.up)={vdd} v(xfine.xstage11.dn)=0 v(xfine.stage12)=0
+ v(xfine.xstage12.up)={vdd} v(xfine.xstage12.dn)=0 v(xfine.stage13)={vdd} v(xfine.xstage13.up)={vdd}
+ v(xfine.xstage13.dn)=0 v(xfine.stage14)=0 v(xfine.xstage14.up)={vdd} v(xfine.xstage14.dn)=0
+ v(xfine.stage15)={vdd} v(xfine.xstage15.up)={vdd} v(xfine.xstage15.dn)=0 v(xfine.stage16)=0
+ v(xfine.xstage16.up)={vdd} v(xfine.xstage16.dn)=0 v(xfine.stage17)={vdd} v(xfine.xstage17.up)={vdd}
+ v(xfine.xstage17.dn)=0 v(xfine.stage18)=0 v(xfine.xstage18.up)={vdd} v(xfine.xstage18.dn)=0
+ v(xfine.stage19)={vdd} v(xfine.xstage19.up)={vdd} v(xfine.xstage19.dn)=0 v(xfine.stage20)=0
+ v(xfine.xstage20.up)={vdd} v(xfine.xstage20.dn)=0 v(xfine.stage21)={vdd} v(xfine.xstage21.up)={vdd}
+ v(xfine.xstage21.dn)=0 v(xfine.xstage22.up)={vdd} v(xfine.xstage22.dn)=0 v(xfine.bias_nrise)=0.4
+ v(xfine.bias_nfall)=0.4 v(xfine.bias_prise)=0.3 v(xfine.bias_pfall)=0.3 v(xfine.ref_bias)=0.35
+ v(xfine.ref_upper)=0.45 v(xfine.ref_lower)=0.5 v(xfine.leg_rise0)=0.45 v(xfine.leg_rise1)=0.45
+ v(xfine.leg_rise2)=0.45 v(xfine.leg_rise3)=0.45 v(xfine.leg_rise4)=0.45 v(xfine.leg_rise5)=0.45
+ v(xfine.leg_rise6)=0.45 v(xfine.leg_fall0)=0.45 v(xfine.leg_fall1)=0.45 v(xfine.leg_fall2)=0.45
+ v(xfine.leg_fall3)=0.45 v(xfine.leg_fall4)=0.45 v(xfine.leg_fall5)=0.45 v(xfine.leg_fall6)=0.45
.options method=trap

* A 0.5 ps step limit stops at 124.8 ns with a time step too small at a
* code edge, so the limit is 1 ps.
.control
tran 0.5p 160.8n 0 1p
wrdata fine_line_tb.txt v(in) v(line) v(tile) i(vsupply)
.endc

.end
