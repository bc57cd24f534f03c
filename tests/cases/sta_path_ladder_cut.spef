*SPEF "IEEE 1481-1998"
*DESIGN "point_ladder"
*DATE "Thu Jan  1 00:00:00 1970"
*VENDOR "BlockNetCap"
*PROGRAM "blocknetcap"
*VERSION "0"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 point_ladder
*2 launch
*3 capture

*D_NET *1 40

*CONN
*I *2:Q O *D sg13g2_dfrbp_1
*I *3:D I *D sg13g2_dfrbp_1

*CAP
1 *2:Q 5
2 *1:1 10
3 *1:2 10
4 *1:3 10
5 *3:D 5

*RES
1 *2:Q *1:1 50
3 *1:2 *1:3 50
4 *1:3 *3:D 50

*END
