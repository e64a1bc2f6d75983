// -----------------------------------------------------------------------------
// calibration_expect.svh    expected result of a calibration
// -----------------------------------------------------------------------------
// Included inside both calibration testbenches, which define FALLBACK_CODE.
// The rule of the calibration sequence: the lowest clean code plus two, at
// most 31; the fallback code with fail set when no trial trips (code 1 is
// already clean) and when every code trips (lowest clean 32).

task automatic expected_result(input integer lowest, output integer expected_code,
                               output logic expected_fail);
    if (lowest <= 1 || lowest == 32) begin
        expected_code = FALLBACK_CODE;
        expected_fail = 1'b1;
    end else begin
        expected_code = lowest + 2 > 31 ? 31 : lowest + 2;
        expected_fail = 1'b0;
    end
endtask
