* LISTRA step windows, written by python3 -m listra.step (listra/step.py)
* The including deck sets reference_at, where a reference edge begins, and
* ph0_at, the time from there to the buffered ph0 edge.
Vstep_window step_window 0 pwl(
+ 0p 0 20p 0 40p 0 60p 0 80p 0 100p 0 120p 0 140p 0
+ 160p 0 180p 0 200p 0 220p 0 240p 0 260p 0 280p 0 {ph0_at-100p} 0
+ {ph0_at-90p} 0 {ph0_at-80p} 0 {ph0_at-70p} 0 {ph0_at-60p} 0 {ph0_at-50p} 0 {ph0_at-40p} 0 {ph0_at-30p} 0 {ph0_at-20p} 0
+ {ph0_at-10p} 0 {ph0_at+0p} 0 {ph0_at+10p} 0 {ph0_at+20p} 0 {ph0_at+30p} 0 {ph0_at+40p} 0 {ph0_at+50p} 0 {ph0_at+60p} 0
+ {ph0_at+70p} 0 {ph0_at+80p} 0 {ph0_at+90p} 0 {ph0_at+100p} 0 {ph0_at+110p} 0 {ph0_at+120p} 0 {ph0_at+130p} 0 {ph0_at+140p} 0
+ {ph0_at+150p} 0 {ph0_at+160p} 0 {ph0_at+170p} 0 {ph0_at+180p} 0 {ph0_at+190p} 0 {ph0_at+200p} 0 {ph0_at+210p} 0 {ph0_at+220p} 0
+ {ph0_at+230p} 0 {ph0_at+240p} 0 {ph0_at+250p} 0 {ph0_at+260p} 0 {ph0_at+270p} 0 {ph0_at+280p} 0 {ph0_at+290p} 0 {ph0_at+300p} 0
+ {ph0_at+310p} 0 {ph0_at+320p} 0 {ph0_at+330p} 0 {ph0_at+340p} 0 {ph0_at+350p} 0 {ph0_at+360p} 0 {ph0_at+370p} 0 {ph0_at+380p} 0
+ {ph0_at+390p} 0 {ph0_at+400p} 0 {ph0_at+410p} 0 {ph0_at+420p} 0 {ph0_at+430p} 0 {ph0_at+440p} 0 {ph0_at+450p} 0 4n 0 r=0 td={reference_at})
Rstep_window step_window 0 1meg
