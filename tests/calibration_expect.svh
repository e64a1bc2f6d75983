// -----------------------------------------------------------------------------
// calibration_expect.svh    expected result of a calibration
// -----------------------------------------------------------------------------
// Included inside both calibration testbenches, which define RESET_CODE. The
// rule of the calibration sequence: the lowest clean code plus two, at most
// 31; the reset code with fail set when no trial trips (code 1 is already
// clean); code 31 with fail set when every code trips (lowest clean 32).

task automatic expected_result(input integer lowest, output integer expected_code,
                               output logic expected_fail);
    if (lowest <= 1) begin
        expected_code = RESET_CODE;
        expected_fail = 1'b1;
    end else if (lowest == 32) begin
        expected_code = 31;
        expected_fail = 1'b1;
    end else begin
        expected_code = lowest + 2 > 31 ? 31 : lowest + 2;
        expected_fail = 1'b0;
    end
endtask
