interp bench: delay against weight at three tap spacings, both senses

vdd vdd 0 {vdd}

* tap spacing 20 ps
ve20 se20 0 pwl(
+ 0p {vdd} 980p {vdd} 1020p 0 1580p 0 1620p {vdd} 2480p {vdd}
+ 2520p 0 3080p 0 3120p {vdd} 3980p {vdd} 4020p 0 4580p 0
+ 4620p {vdd} 5480p {vdd} 5520p 0 6080p 0 6120p {vdd} 6980p {vdd}
+ 7020p 0 7580p 0 7620p {vdd} 8480p {vdd} 8520p 0 9080p 0
+ 9120p {vdd} 9980p {vdd} 10020p 0 10580p 0 10620p {vdd} 11480p {vdd}
+ 11520p 0 12080p 0 12120p {vdd} 12980p {vdd} 13020p 0 13580p 0
+ 13620p {vdd} 14480p {vdd} 14520p 0 15080p 0 15120p {vdd} 15980p {vdd}
+ 16020p 0 16580p 0 16620p {vdd} 17480p {vdd} 17520p 0 18080p 0
+ 18120p {vdd} 18980p {vdd} 19020p 0 19580p 0 19620p {vdd} 20480p {vdd}
+ 20520p 0 21080p 0 21120p {vdd} 21980p {vdd} 22020p 0 22580p 0
+ 22620p {vdd} 23480p {vdd} 23520p 0 24080p 0 24120p {vdd} 24980p {vdd}
+ 25020p 0 25580p 0 25620p {vdd} 26480p {vdd} 26520p 0 27080p 0
+ 27120p {vdd} 27980p {vdd} 28020p 0 28580p 0 28620p {vdd} 29520p {vdd}
+ 29560p 0 30120p 0 30160p {vdd} 31020p {vdd} 31060p 0 31620p 0
+ 31660p {vdd} 32520p {vdd} 32560p 0 33120p 0 33160p {vdd} 34020p {vdd}
+ 34060p 0 34620p 0 34660p {vdd} 35520p {vdd} 35560p 0 36120p 0
+ 36160p {vdd} 37020p {vdd} 37060p 0 37620p 0 37660p {vdd} 38520p {vdd}
+ 38560p 0 39120p 0 39160p {vdd} 40020p {vdd} 40060p 0 40620p 0
+ 40660p {vdd} 41520p {vdd} 41560p 0 42120p 0 42160p {vdd} 43020p {vdd}
+ 43060p 0 43620p 0 43660p {vdd} 44520p {vdd} 44560p 0 45120p 0
+ 45160p {vdd} 46020p {vdd} 46060p 0 46620p 0 46660p {vdd} 47520p {vdd}
+ 47560p 0 48120p 0 48160p {vdd} 49020p {vdd} 49060p 0 49620p 0
+ 49660p {vdd} 50520p {vdd} 50560p 0 51120p 0 51160p {vdd} 52020p {vdd}
+ 52060p 0 52620p 0 52660p {vdd} 53520p {vdd} 53560p 0 54120p 0
+ 54160p {vdd} 55020p {vdd} 55060p 0 55620p 0 55660p {vdd})
vo20 so20 0 pwl(
+ 0p {vdd} 1000p {vdd} 1040p 0 1600p 0 1640p {vdd} 2500p {vdd}
+ 2540p 0 3100p 0 3140p {vdd} 4000p {vdd} 4040p 0 4600p 0
+ 4640p {vdd} 5500p {vdd} 5540p 0 6100p 0 6140p {vdd} 7000p {vdd}
+ 7040p 0 7600p 0 7640p {vdd} 8500p {vdd} 8540p 0 9100p 0
+ 9140p {vdd} 10000p {vdd} 10040p 0 10600p 0 10640p {vdd} 11500p {vdd}
+ 11540p 0 12100p 0 12140p {vdd} 13000p {vdd} 13040p 0 13600p 0
+ 13640p {vdd} 14500p {vdd} 14540p 0 15100p 0 15140p {vdd} 16000p {vdd}
+ 16040p 0 16600p 0 16640p {vdd} 17500p {vdd} 17540p 0 18100p 0
+ 18140p {vdd} 19000p {vdd} 19040p 0 19600p 0 19640p {vdd} 20500p {vdd}
+ 20540p 0 21100p 0 21140p {vdd} 22000p {vdd} 22040p 0 22600p 0
+ 22640p {vdd} 23500p {vdd} 23540p 0 24100p 0 24140p {vdd} 25000p {vdd}
+ 25040p 0 25600p 0 25640p {vdd} 26500p {vdd} 26540p 0 27100p 0
+ 27140p {vdd} 28000p {vdd} 28040p 0 28600p 0 28640p {vdd} 29500p {vdd}
+ 29540p 0 30100p 0 30140p {vdd} 31000p {vdd} 31040p 0 31600p 0
+ 31640p {vdd} 32500p {vdd} 32540p 0 33100p 0 33140p {vdd} 34000p {vdd}
+ 34040p 0 34600p 0 34640p {vdd} 35500p {vdd} 35540p 0 36100p 0
+ 36140p {vdd} 37000p {vdd} 37040p 0 37600p 0 37640p {vdd} 38500p {vdd}
+ 38540p 0 39100p 0 39140p {vdd} 40000p {vdd} 40040p 0 40600p 0
+ 40640p {vdd} 41500p {vdd} 41540p 0 42100p 0 42140p {vdd} 43000p {vdd}
+ 43040p 0 43600p 0 43640p {vdd} 44500p {vdd} 44540p 0 45100p 0
+ 45140p {vdd} 46000p {vdd} 46040p 0 46600p 0 46640p {vdd} 47500p {vdd}
+ 47540p 0 48100p 0 48140p {vdd} 49000p {vdd} 49040p 0 49600p 0
+ 49640p {vdd} 50500p {vdd} 50540p 0 51100p 0 51140p {vdd} 52000p {vdd}
+ 52040p 0 52600p 0 52640p {vdd} 53500p {vdd} 53540p 0 54100p 0
+ 54140p {vdd} 55000p {vdd} 55040p 0 55600p 0 55640p {vdd})
xbe20 e20 se20 vdd 0 sg13g2_buf_2
xbo20 o20 so20 vdd 0 sg13g2_buf_2

* tap spacing 28 ps
ve28 se28 0 pwl(
+ 0p {vdd} 980p {vdd} 1020p 0 1580p 0 1620p {vdd} 2480p {vdd}
+ 2520p 0 3080p 0 3120p {vdd} 3980p {vdd} 4020p 0 4580p 0
+ 4620p {vdd} 5480p {vdd} 5520p 0 6080p 0 6120p {vdd} 6980p {vdd}
+ 7020p 0 7580p 0 7620p {vdd} 8480p {vdd} 8520p 0 9080p 0
+ 9120p {vdd} 9980p {vdd} 10020p 0 10580p 0 10620p {vdd} 11480p {vdd}
+ 11520p 0 12080p 0 12120p {vdd} 12980p {vdd} 13020p 0 13580p 0
+ 13620p {vdd} 14480p {vdd} 14520p 0 15080p 0 15120p {vdd} 15980p {vdd}
+ 16020p 0 16580p 0 16620p {vdd} 17480p {vdd} 17520p 0 18080p 0
+ 18120p {vdd} 18980p {vdd} 19020p 0 19580p 0 19620p {vdd} 20480p {vdd}
+ 20520p 0 21080p 0 21120p {vdd} 21980p {vdd} 22020p 0 22580p 0
+ 22620p {vdd} 23480p {vdd} 23520p 0 24080p 0 24120p {vdd} 24980p {vdd}
+ 25020p 0 25580p 0 25620p {vdd} 26480p {vdd} 26520p 0 27080p 0
+ 27120p {vdd} 27980p {vdd} 28020p 0 28580p 0 28620p {vdd} 29536p {vdd}
+ 29576p 0 30136p 0 30176p {vdd} 31036p {vdd} 31076p 0 31636p 0
+ 31676p {vdd} 32536p {vdd} 32576p 0 33136p 0 33176p {vdd} 34036p {vdd}
+ 34076p 0 34636p 0 34676p {vdd} 35536p {vdd} 35576p 0 36136p 0
+ 36176p {vdd} 37036p {vdd} 37076p 0 37636p 0 37676p {vdd} 38536p {vdd}
+ 38576p 0 39136p 0 39176p {vdd} 40036p {vdd} 40076p 0 40636p 0
+ 40676p {vdd} 41536p {vdd} 41576p 0 42136p 0 42176p {vdd} 43036p {vdd}
+ 43076p 0 43636p 0 43676p {vdd} 44536p {vdd} 44576p 0 45136p 0
+ 45176p {vdd} 46036p {vdd} 46076p 0 46636p 0 46676p {vdd} 47536p {vdd}
+ 47576p 0 48136p 0 48176p {vdd} 49036p {vdd} 49076p 0 49636p 0
+ 49676p {vdd} 50536p {vdd} 50576p 0 51136p 0 51176p {vdd} 52036p {vdd}
+ 52076p 0 52636p 0 52676p {vdd} 53536p {vdd} 53576p 0 54136p 0
+ 54176p {vdd} 55036p {vdd} 55076p 0 55636p 0 55676p {vdd})
vo28 so28 0 pwl(
+ 0p {vdd} 1008p {vdd} 1048p 0 1608p 0 1648p {vdd} 2508p {vdd}
+ 2548p 0 3108p 0 3148p {vdd} 4008p {vdd} 4048p 0 4608p 0
+ 4648p {vdd} 5508p {vdd} 5548p 0 6108p 0 6148p {vdd} 7008p {vdd}
+ 7048p 0 7608p 0 7648p {vdd} 8508p {vdd} 8548p 0 9108p 0
+ 9148p {vdd} 10008p {vdd} 10048p 0 10608p 0 10648p {vdd} 11508p {vdd}
+ 11548p 0 12108p 0 12148p {vdd} 13008p {vdd} 13048p 0 13608p 0
+ 13648p {vdd} 14508p {vdd} 14548p 0 15108p 0 15148p {vdd} 16008p {vdd}
+ 16048p 0 16608p 0 16648p {vdd} 17508p {vdd} 17548p 0 18108p 0
+ 18148p {vdd} 19008p {vdd} 19048p 0 19608p 0 19648p {vdd} 20508p {vdd}
+ 20548p 0 21108p 0 21148p {vdd} 22008p {vdd} 22048p 0 22608p 0
+ 22648p {vdd} 23508p {vdd} 23548p 0 24108p 0 24148p {vdd} 25008p {vdd}
+ 25048p 0 25608p 0 25648p {vdd} 26508p {vdd} 26548p 0 27108p 0
+ 27148p {vdd} 28008p {vdd} 28048p 0 28608p 0 28648p {vdd} 29508p {vdd}
+ 29548p 0 30108p 0 30148p {vdd} 31008p {vdd} 31048p 0 31608p 0
+ 31648p {vdd} 32508p {vdd} 32548p 0 33108p 0 33148p {vdd} 34008p {vdd}
+ 34048p 0 34608p 0 34648p {vdd} 35508p {vdd} 35548p 0 36108p 0
+ 36148p {vdd} 37008p {vdd} 37048p 0 37608p 0 37648p {vdd} 38508p {vdd}
+ 38548p 0 39108p 0 39148p {vdd} 40008p {vdd} 40048p 0 40608p 0
+ 40648p {vdd} 41508p {vdd} 41548p 0 42108p 0 42148p {vdd} 43008p {vdd}
+ 43048p 0 43608p 0 43648p {vdd} 44508p {vdd} 44548p 0 45108p 0
+ 45148p {vdd} 46008p {vdd} 46048p 0 46608p 0 46648p {vdd} 47508p {vdd}
+ 47548p 0 48108p 0 48148p {vdd} 49008p {vdd} 49048p 0 49608p 0
+ 49648p {vdd} 50508p {vdd} 50548p 0 51108p 0 51148p {vdd} 52008p {vdd}
+ 52048p 0 52608p 0 52648p {vdd} 53508p {vdd} 53548p 0 54108p 0
+ 54148p {vdd} 55008p {vdd} 55048p 0 55608p 0 55648p {vdd})
xbe28 e28 se28 vdd 0 sg13g2_buf_2
xbo28 o28 so28 vdd 0 sg13g2_buf_2

* tap spacing 45 ps
ve45 se45 0 pwl(
+ 0p {vdd} 980p {vdd} 1020p 0 1580p 0 1620p {vdd} 2480p {vdd}
+ 2520p 0 3080p 0 3120p {vdd} 3980p {vdd} 4020p 0 4580p 0
+ 4620p {vdd} 5480p {vdd} 5520p 0 6080p 0 6120p {vdd} 6980p {vdd}
+ 7020p 0 7580p 0 7620p {vdd} 8480p {vdd} 8520p 0 9080p 0
+ 9120p {vdd} 9980p {vdd} 10020p 0 10580p 0 10620p {vdd} 11480p {vdd}
+ 11520p 0 12080p 0 12120p {vdd} 12980p {vdd} 13020p 0 13580p 0
+ 13620p {vdd} 14480p {vdd} 14520p 0 15080p 0 15120p {vdd} 15980p {vdd}
+ 16020p 0 16580p 0 16620p {vdd} 17480p {vdd} 17520p 0 18080p 0
+ 18120p {vdd} 18980p {vdd} 19020p 0 19580p 0 19620p {vdd} 20480p {vdd}
+ 20520p 0 21080p 0 21120p {vdd} 21980p {vdd} 22020p 0 22580p 0
+ 22620p {vdd} 23480p {vdd} 23520p 0 24080p 0 24120p {vdd} 24980p {vdd}
+ 25020p 0 25580p 0 25620p {vdd} 26480p {vdd} 26520p 0 27080p 0
+ 27120p {vdd} 27980p {vdd} 28020p 0 28580p 0 28620p {vdd} 29570p {vdd}
+ 29610p 0 30170p 0 30210p {vdd} 31070p {vdd} 31110p 0 31670p 0
+ 31710p {vdd} 32570p {vdd} 32610p 0 33170p 0 33210p {vdd} 34070p {vdd}
+ 34110p 0 34670p 0 34710p {vdd} 35570p {vdd} 35610p 0 36170p 0
+ 36210p {vdd} 37070p {vdd} 37110p 0 37670p 0 37710p {vdd} 38570p {vdd}
+ 38610p 0 39170p 0 39210p {vdd} 40070p {vdd} 40110p 0 40670p 0
+ 40710p {vdd} 41570p {vdd} 41610p 0 42170p 0 42210p {vdd} 43070p {vdd}
+ 43110p 0 43670p 0 43710p {vdd} 44570p {vdd} 44610p 0 45170p 0
+ 45210p {vdd} 46070p {vdd} 46110p 0 46670p 0 46710p {vdd} 47570p {vdd}
+ 47610p 0 48170p 0 48210p {vdd} 49070p {vdd} 49110p 0 49670p 0
+ 49710p {vdd} 50570p {vdd} 50610p 0 51170p 0 51210p {vdd} 52070p {vdd}
+ 52110p 0 52670p 0 52710p {vdd} 53570p {vdd} 53610p 0 54170p 0
+ 54210p {vdd} 55070p {vdd} 55110p 0 55670p 0 55710p {vdd})
vo45 so45 0 pwl(
+ 0p {vdd} 1025p {vdd} 1065p 0 1625p 0 1665p {vdd} 2525p {vdd}
+ 2565p 0 3125p 0 3165p {vdd} 4025p {vdd} 4065p 0 4625p 0
+ 4665p {vdd} 5525p {vdd} 5565p 0 6125p 0 6165p {vdd} 7025p {vdd}
+ 7065p 0 7625p 0 7665p {vdd} 8525p {vdd} 8565p 0 9125p 0
+ 9165p {vdd} 10025p {vdd} 10065p 0 10625p 0 10665p {vdd} 11525p {vdd}
+ 11565p 0 12125p 0 12165p {vdd} 13025p {vdd} 13065p 0 13625p 0
+ 13665p {vdd} 14525p {vdd} 14565p 0 15125p 0 15165p {vdd} 16025p {vdd}
+ 16065p 0 16625p 0 16665p {vdd} 17525p {vdd} 17565p 0 18125p 0
+ 18165p {vdd} 19025p {vdd} 19065p 0 19625p 0 19665p {vdd} 20525p {vdd}
+ 20565p 0 21125p 0 21165p {vdd} 22025p {vdd} 22065p 0 22625p 0
+ 22665p {vdd} 23525p {vdd} 23565p 0 24125p 0 24165p {vdd} 25025p {vdd}
+ 25065p 0 25625p 0 25665p {vdd} 26525p {vdd} 26565p 0 27125p 0
+ 27165p {vdd} 28025p {vdd} 28065p 0 28625p 0 28665p {vdd} 29525p {vdd}
+ 29565p 0 30125p 0 30165p {vdd} 31025p {vdd} 31065p 0 31625p 0
+ 31665p {vdd} 32525p {vdd} 32565p 0 33125p 0 33165p {vdd} 34025p {vdd}
+ 34065p 0 34625p 0 34665p {vdd} 35525p {vdd} 35565p 0 36125p 0
+ 36165p {vdd} 37025p {vdd} 37065p 0 37625p 0 37665p {vdd} 38525p {vdd}
+ 38565p 0 39125p 0 39165p {vdd} 40025p {vdd} 40065p 0 40625p 0
+ 40665p {vdd} 41525p {vdd} 41565p 0 42125p 0 42165p {vdd} 43025p {vdd}
+ 43065p 0 43625p 0 43665p {vdd} 44525p {vdd} 44565p 0 45125p 0
+ 45165p {vdd} 46025p {vdd} 46065p 0 46625p 0 46665p {vdd} 47525p {vdd}
+ 47565p 0 48125p 0 48165p {vdd} 49025p {vdd} 49065p 0 49625p 0
+ 49665p {vdd} 50525p {vdd} 50565p 0 51125p 0 51165p {vdd} 52025p {vdd}
+ 52065p 0 52625p 0 52665p {vdd} 53525p {vdd} 53565p 0 54125p 0
+ 54165p {vdd} 55025p {vdd} 55065p 0 55625p 0 55665p {vdd})
xbe45 e45 se45 vdd 0 sg13g2_buf_2
xbo45 o45 so45 vdd 0 sg13g2_buf_2

* code, changed while the inputs are quiet
vselg0 sselg0 0 pwl(
+ 0p 0 29030p 0 29070p {vdd})
xbselg0 selg0 sselg0 vdd 0 sg13g2_buf_2
vseln3 sseln3 0 pwl(
+ 0p 0 15530p 0 15570p {vdd} 29030p {vdd} 29070p 0 42530p 0
+ 42570p {vdd})
xbseln3 seln3 sseln3 vdd 0 sg13g2_buf_2
vseln2 sseln2 0 pwl(
+ 0p 0 9530p 0 9570p {vdd} 15530p {vdd} 15570p 0 21530p 0
+ 21570p {vdd} 29030p {vdd} 29070p 0 36530p 0 36570p {vdd} 42530p {vdd}
+ 42570p 0 48530p 0 48570p {vdd})
xbseln2 seln2 sseln2 vdd 0 sg13g2_buf_2
vseln1 sseln1 0 pwl(
+ 0p 0 6530p 0 6570p {vdd} 9530p {vdd} 9570p 0 12530p 0
+ 12570p {vdd} 15530p {vdd} 15570p 0 18530p 0 18570p {vdd} 21530p {vdd}
+ 21570p 0 24530p 0 24570p {vdd} 29030p {vdd} 29070p 0 33530p 0
+ 33570p {vdd} 36530p {vdd} 36570p 0 39530p 0 39570p {vdd} 42530p {vdd}
+ 42570p 0 45530p 0 45570p {vdd} 48530p {vdd} 48570p 0 51530p 0
+ 51570p {vdd})
xbseln1 seln1 sseln1 vdd 0 sg13g2_buf_2
vseln0 sseln0 0 pwl(
+ 0p 0 5030p 0 5070p {vdd} 6530p {vdd} 6570p 0 8030p 0
+ 8070p {vdd} 9530p {vdd} 9570p 0 11030p 0 11070p {vdd} 12530p {vdd}
+ 12570p 0 14030p 0 14070p {vdd} 15530p {vdd} 15570p 0 17030p 0
+ 17070p {vdd} 18530p {vdd} 18570p 0 20030p 0 20070p {vdd} 21530p {vdd}
+ 21570p 0 23030p 0 23070p {vdd} 24530p {vdd} 24570p 0 26030p 0
+ 26070p {vdd} 29030p {vdd} 29070p 0 32030p 0 32070p {vdd} 33530p {vdd}
+ 33570p 0 35030p 0 35070p {vdd} 36530p {vdd} 36570p 0 38030p 0
+ 38070p {vdd} 39530p {vdd} 39570p 0 41030p 0 41070p {vdd} 42530p {vdd}
+ 42570p 0 44030p 0 44070p {vdd} 45530p {vdd} 45570p 0 47030p 0
+ 47070p {vdd} 48530p {vdd} 48570p 0 50030p 0 50070p {vdd} 51530p {vdd}
+ 51570p 0 53030p 0 53070p {vdd})
xbseln0 seln0 sseln0 vdd 0 sg13g2_buf_2
veps seps 0 pwl(
+ 0p 0 27530p 0 27570p {vdd} 29030p {vdd} 29070p 0 54530p 0
+ 54570p {vdd})
xbeps eps seps vdd 0 sg13g2_buf_2

* interpolators, loaded by a flop reset or matching gate, the register clock and wire
xdut20 e20 o20 selg0 seln3 seln2 seln1 seln0 eps out20 vdd 0 interp
xlsr20 nc_sr20 out20 vdd 0 sg13g2_inv_4
xlck20 nc_ck20 out20 vdd 0 sg13g2_inv_2
xlw20 out20 0 cparasitic c={kwire*6f}
xdut28 e28 o28 selg0 seln3 seln2 seln1 seln0 eps out28 vdd 0 interp
xlsr28 nc_sr28 out28 vdd 0 sg13g2_inv_4
xlck28 nc_ck28 out28 vdd 0 sg13g2_inv_2
xlw28 out28 0 cparasitic c={kwire*6f}
xdut45 e45 o45 selg0 seln3 seln2 seln1 seln0 eps out45 vdd 0 interp
xlsr45 nc_sr45 out45 vdd 0 sg13g2_inv_4
xlck45 nc_ck45 out45 vdd 0 sg13g2_inv_2
xlw45 out45 0 cparasitic c={kwire*6f}

.tran 5p 56500p

.control
set num_threads=1
run
let vh = v(vdd)[0] / 2
* delay from the weighted input: e in the even sense, o in the odd sense
foreach s 20 28 45
  let lsb = $s / 16
  let da = vector(17)
  let db = vector(17)
  let k = 0
  while k < 35
    let n = k + 1 + 2
    meas tran edge_out when v(out$s)=$&vh rise=$&n
    meas tran edge_e when v(e$s)=$&vh fall=$&n
    meas tran edge_o when v(o$s)=$&vh fall=$&n
    if k < 17
      let da[k] = (edge_out - edge_e) * 1e12
    end
    if k = 17
      let first = (edge_out - edge_o) * 1e12
    end
    if k > 17
      let db[k - 18] = (edge_out - edge_o) * 1e12
    end
    let k = k + 1
  end
  let w = 0
  while w < 17
    let even = da[w]
    let odd = db[w]
    echo delay_t{$s}_even_w{$&w}_ps = $&even
    echo delay_t{$s}_odd_w{$&w}_ps = $&odd
    let w = w + 1
  end

* steps, and w = 16 against w = 0 of the next pair, both with all weight on o
  let sa = da[1,16] - da[0,15]
  let sb = db[1,16] - db[0,15]
  let smax = max(vecmax(sa), vecmax(sb))
  let smin = min(vecmin(sa), vecmin(sb))
  let spread = (smax - smin) / lsb
  let cont = db[0] - (da[16] - $s)
  let cont_lsb = cont / lsb
  echo step_max_t{$s}_ps = $&smax
  echo step_min_t{$s}_ps = $&smin
  echo step_spread_t{$s}_lsb = $&spread
  echo continuity_t{$s}_ps = $&cont
  echo continuity_t{$s}_lsb = $&cont_lsb

* the first edge after a sense change, against the edges that follow it
  let jump = first - db[0]
  echo sense_change_first_edge_t{$s}_ps = $&jump
end
.endc

.end
