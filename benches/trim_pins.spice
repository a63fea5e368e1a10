* static trim pins strapped to vdd or vss by trim_code, each through 1 k
et0 t0s 0 vdd 0 {floor(trim_code/1)-2*floor(trim_code/2)}
et1 t1s 0 vdd 0 {floor(trim_code/2)-2*floor(trim_code/4)}
et2 t2s 0 vdd 0 {floor(trim_code/4)-2*floor(trim_code/8)}
et3 t3s 0 vdd 0 {floor(trim_code/8)-2*floor(trim_code/16)}
et4 t4s 0 vdd 0 {floor(trim_code/16)-2*floor(trim_code/32)}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
rt4 t4s trim4 1k
