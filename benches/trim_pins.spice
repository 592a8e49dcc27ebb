* bias trim from the bench, for decks on the torgm_trimmed top
* The deck sets .param trim. Each bit enters through 1 kOhm into a kit
* buffer, as the controller's trim register drives the bias block.
vtrim0 trim0s 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1s 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2s 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim3s 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim4 trim4s 0 {vdd*floor(trim/16)}
rtrim0 trim0s trim0b 1k
rtrim1 trim1s trim1b 1k
rtrim2 trim2s trim2b 1k
rtrim3 trim3s trim3b 1k
rtrim4 trim4s trim4b 1k
xbtrim0 forced_trim0 trim0b vdd 0 sg13g2_buf_1
xbtrim1 forced_trim1 trim1b vdd 0 sg13g2_buf_1
xbtrim2 forced_trim2 trim2b vdd 0 sg13g2_buf_1
xbtrim3 forced_trim3 trim3b vdd 0 sg13g2_buf_1
xbtrim4 forced_trim4 trim4b vdd 0 sg13g2_buf_1
