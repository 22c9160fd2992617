#include "shoclk.h"

/* register access */
static shoclk_status read_register(struct shoclk_device *device, uint32_t address, uint32_t *value)
{
    *value = 0;
    return device->read(device->context, address, value) ? SHOCLK_BUS_ERROR : SHOCLK_OK;
}

static shoclk_status write_register(struct shoclk_device *device, uint32_t address, uint32_t value)
{
    return device->write(device->context, address, value) ? SHOCLK_BUS_ERROR : SHOCLK_OK;
}

static void wait_once(struct shoclk_device *device)
{
    device->wait(device->context, SHOCLK_POLL_US);
}

static bool legal_ratio(unsigned ratio)
{
    return ratio >= SHOCLK_RATIO_LOWEST && ratio <= SHOCLK_RATIO_HIGHEST;
}

static bool searching(uint32_t state)
{
    return state == SHOCLK_STATE_SETTLE || state == SHOCLK_STATE_COUNT || state == SHOCLK_STATE_CHOOSE;
}

/* states in which the sequencer waits for a request and shows nothing of the reference */
static bool resting(uint32_t state)
{
    return state == SHOCLK_STATE_OFF || state == SHOCLK_STATE_IDLE || state == SHOCLK_STATE_HOLD;
}

static bool any_available(const struct shoclk_table *table)
{
    unsigned i;

    for (i = 0; i < SHOCLK_RATIO_COUNT; ++i)
        if (table->setting[i].available)
            return true;
    return false;
}

/* some band whose counts rise from tap to tap, or a count that was missed */
static bool counts_rise(const struct shoclk_table *table)
{
    unsigned band;

    if (table->counts_seen != (1u << (SHOCLK_BAND_COUNT * SHOCLK_TAP_COUNT)) - 1u)
        return true;
    for (band = 0; band < SHOCLK_BAND_COUNT; ++band)
        if (table->count[band][0] < table->count[band][1] && table->count[band][1] < table->count[band][2])
            return true;
    return false;
}

static void clear_table(struct shoclk_table *table)
{
    unsigned i;
    unsigned tap;

    table->valid = false;
    table->counts_seen = 0;
    for (i = 0; i < SHOCLK_RATIO_COUNT; ++i) {
        table->setting[i].band = 0;
        table->setting[i].trim = 0;
        table->setting[i].available = false;
    }
    for (i = 0; i < SHOCLK_BAND_COUNT; ++i)
        for (tap = 0; tap < SHOCLK_TAP_COUNT; ++tap)
            table->count[i][tap] = 0;
}

static shoclk_status record_count(struct shoclk_device *device)
{
    uint32_t counts;
    uint32_t band;
    uint32_t tap;
    shoclk_status result = read_register(device, SHOCLK_COUNTS, &counts);

    if (result != SHOCLK_OK)
        return result;
    band = SHOCLK_COUNTS_BAND(counts);
    tap = SHOCLK_COUNTS_TAP(counts);
    if (tap >= SHOCLK_TAP_COUNT)
        return SHOCLK_OK;
    device->table.count[band][tap] = (uint16_t)SHOCLK_COUNTS_COUNT(counts);
    device->table.counts_seen |= (uint16_t)(1u << (band * SHOCLK_TAP_COUNT + tap));
    return SHOCLK_OK;
}

/* A wait that ran out: the sticky flag tells a lost reference from a slow loop. */
static shoclk_status timed_out(struct shoclk_device *device)
{
    uint32_t status;
    shoclk_status result = read_register(device, SHOCLK_STATUS, &status);

    if (result != SHOCLK_OK)
        return result;
    return (status & SHOCLK_STATUS_LOSS_OF_REFERENCE) ? SHOCLK_REFERENCE_ABSENT : SHOCLK_TIMEOUT;
}

shoclk_status shoclk_read_table(struct shoclk_device *device)
{
    uint32_t bands;
    uint32_t trims;
    unsigned ratio;
    shoclk_status result = read_register(device, SHOCLK_BANDS, &bands);

    if (result == SHOCLK_OK)
        result = read_register(device, SHOCLK_TRIMS, &trims);
    if (result != SHOCLK_OK)
        return result;
    for (ratio = SHOCLK_RATIO_LOWEST; ratio <= SHOCLK_RATIO_HIGHEST; ++ratio) {
        struct shoclk_setting *setting = &device->table.setting[ratio - SHOCLK_RATIO_LOWEST];
        setting->band = (uint8_t)SHOCLK_BANDS_BAND(bands, ratio);
        setting->trim = (uint8_t)SHOCLK_TRIMS_TRIM(trims, ratio);
        setting->available = SHOCLK_BANDS_AVAILABLE(bands, ratio) != 0u;
    }
    device->table.valid = true;
    return SHOCLK_OK;
}

/*
 * Waits for lock. A search seen on the way takes its waits from search_waits first, and the table is
 * read again at the end.
 */
static shoclk_status wait_for_lock_within(struct shoclk_device *device, uint32_t lock_waits, uint32_t search_waits)
{
    uint32_t spent = 0;
    uint32_t search_spent = 0;
    bool searched = false;

    for (;;) {
        uint32_t status;
        uint32_t state;
        shoclk_status result = read_register(device, SHOCLK_STATUS, &status);

        if (result != SHOCLK_OK)
            return result;
        state = SHOCLK_STATUS_STATE(status);

        /* locked */
        if (status & SHOCLK_STATUS_LOCK)
            return searched ? shoclk_read_table(device) : SHOCLK_OK;

        /* held on a ratio no band covers */
        if (state == SHOCLK_STATE_HOLD && !(status & SHOCLK_STATUS_BUSY) &&
            (status & SHOCLK_STATUS_RATIO_UNAVAILABLE)) {
            result = shoclk_read_table(device);
            if (result != SHOCLK_OK)
                return result;
            return any_available(&device->table) ? SHOCLK_RATIO_UNAVAILABLE : SHOCLK_CALIBRATION_FAILED;
        }

        /* count the wait */
        if (searching(state)) {
            searched = true;
            result = record_count(device);
            if (result != SHOCLK_OK)
                return result;
        }
        if (searching(state) && search_spent < search_waits)
            ++search_spent;
        else if (spent++ >= lock_waits)
            return timed_out(device);
        wait_once(device);
    }
}

shoclk_status shoclk_wait_for_lock(struct shoclk_device *device, uint32_t waits)
{
    return wait_for_lock_within(device, waits, 0);
}

shoclk_status shoclk_power_up(struct shoclk_device *device)
{
    uint32_t control;
    uint32_t waits;
    uint32_t pclk_mhz = device->pclk_mhz < 10u ? 10u : device->pclk_mhz;
    uint32_t i;
    shoclk_status result;

    device->override_on = false;
    device->reference_lost = false;
    clear_table(&device->table);

    /* drift margin and reference timeout */
    result = write_register(device, SHOCLK_TIMING,
                            SHOCLK_TIMING_VALUE(device->margin, device->reference_timeout));
    if (result != SHOCLK_OK)
        return result;

    /* enable, keeping the ratio and irq enables */
    result = read_register(device, SHOCLK_CTRL, &control);
    if (result != SHOCLK_OK)
        return result;
    control &= SHOCLK_CTRL_RATIO_MASK | SHOCLK_CTRL_IRQ_ON_LOCK | SHOCLK_CTRL_IRQ_ON_LOSS_OF_LOCK |
               SHOCLK_CTRL_IRQ_ON_LOSS_OF_REFERENCE | SHOCLK_CTRL_IRQ_ON_CALIBRATION_FAILED;
    device->control = control | SHOCLK_CTRL_ENABLE;
    result = write_register(device, SHOCLK_CTRL, device->control);
    if (result != SHOCLK_OK)
        return result;

    /*
     * The wait covers the watchdog's timeout as well, so that a reference missing from the start is
     * flagged before it ends.
     */
    waits = 2u * ((device->reference_timeout + pclk_mhz - 1u) / pclk_mhz / SHOCLK_POLL_US + 1u);
    if (waits < SHOCLK_BIAS_WAITS)
        waits = SHOCLK_BIAS_WAITS;

    /* sequencer out of its bias wait */
    for (i = 0;; ++i) {
        uint32_t status;
        uint32_t state;

        result = read_register(device, SHOCLK_STATUS, &status);
        if (result != SHOCLK_OK)
            return result;
        state = SHOCLK_STATUS_STATE(status);
        if (state != SHOCLK_STATE_OFF && state != SHOCLK_STATE_POWER)
            return SHOCLK_OK;
        if (i >= waits)
            return timed_out(device);
        wait_once(device);
    }
}

shoclk_status shoclk_search(struct shoclk_device *device, unsigned ratio)
{
    uint32_t status = 0;
    uint32_t i;
    shoclk_status result;

    if (!legal_ratio(ratio))
        return SHOCLK_BAD_RATIO;
    if (device->override_on)
        return SHOCLK_BUSY;
    clear_table(&device->table);

    /* start with enable and the ratio */
    device->control = (device->control & ~SHOCLK_CTRL_RATIO_MASK) | SHOCLK_CTRL_RATIO(ratio) | SHOCLK_CTRL_ENABLE;
    result = write_register(device, SHOCLK_CTRL, device->control | SHOCLK_CTRL_START);
    if (result != SHOCLK_OK)
        return result;

    /* search begun */
    for (i = 0;; ++i) {
        result = read_register(device, SHOCLK_STATUS, &status);
        if (result != SHOCLK_OK)
            return result;
        if (searching(SHOCLK_STATUS_STATE(status)))
            break;
        if (i >= SHOCLK_SEARCH_START_WAITS)
            return timed_out(device);
        wait_once(device);
    }

    /* search and choice ended, every count recorded on the way */
    for (i = 0;; ++i) {
        uint32_t state;

        result = read_register(device, SHOCLK_STATUS, &status);
        if (result != SHOCLK_OK)
            return result;
        state = SHOCLK_STATUS_STATE(status);
        if (!searching(state) && state != SHOCLK_STATE_REFERENCE_WAIT)
            break;
        if (searching(state)) {
            result = record_count(device);
            if (result != SHOCLK_OK)
                return result;
        }
        if (i >= SHOCLK_SEARCH_WAITS)
            return timed_out(device);
        wait_once(device);
    }

    /* band 3 at the high tap stays in COUNTS after the search */
    result = record_count(device);
    if (result == SHOCLK_OK)
        result = shoclk_read_table(device);
    if (result != SHOCLK_OK)
        return result;

    if (!any_available(&device->table) || !counts_rise(&device->table))
        return SHOCLK_CALIBRATION_FAILED;
    if ((status & SHOCLK_STATUS_RATIO_UNAVAILABLE) || !device->table.setting[ratio - SHOCLK_RATIO_LOWEST].available)
        return SHOCLK_RATIO_UNAVAILABLE;
    return SHOCLK_OK;
}

shoclk_status shoclk_set_ratio(struct shoclk_device *device, unsigned ratio)
{
    if (!legal_ratio(ratio))
        return SHOCLK_BAD_RATIO;
    if (device->override_on)
        return SHOCLK_BUSY;
    if (device->table.valid && !device->table.setting[ratio - SHOCLK_RATIO_LOWEST].available)
        return SHOCLK_RATIO_UNAVAILABLE;

    /* the sequencer holds if its own table says otherwise, which the lock wait reports */
    device->control = (device->control & ~SHOCLK_CTRL_RATIO_MASK) | SHOCLK_CTRL_RATIO(ratio);
    return write_register(device, SHOCLK_CTRL, device->control);
}

shoclk_status shoclk_override_trim(struct shoclk_device *device, unsigned trim)
{
    uint32_t status;
    unsigned ratio;
    shoclk_status result;

    if (trim > SHOCLK_TRIM_HIGHEST)
        return SHOCLK_BAD_TRIM;
    result = read_register(device, SHOCLK_STATUS, &status);
    if (result != SHOCLK_OK)
        return result;
    if (SHOCLK_STATUS_STATE(status) != SHOCLK_STATE_LOCKED || !(status & SHOCLK_STATUS_LOCK))
        return SHOCLK_BUSY;
    if (!device->table.valid) {
        result = shoclk_read_table(device);
        if (result != SHOCLK_OK)
            return result;
    }

    /*
     * OVERRIDE drives band, pump and preset together, so the band in force goes with the trim, the
     * pump stays on and the preset off.
     */
    ratio = (unsigned)((device->control & SHOCLK_CTRL_RATIO_MASK) >> 4);
    if (!legal_ratio(ratio))
        return SHOCLK_BAD_RATIO;
    result = write_register(device, SHOCLK_OVERRIDE,
                            SHOCLK_OVERRIDE_ENABLE |
                                SHOCLK_OVERRIDE_BAND(device->table.setting[ratio - SHOCLK_RATIO_LOWEST].band) |
                                SHOCLK_OVERRIDE_TRIM(trim) | SHOCLK_OVERRIDE_PUMP_ENABLE);
    if (result != SHOCLK_OK)
        return result;
    device->override_on = true;
    return SHOCLK_OK;
}

shoclk_status shoclk_release_override(struct shoclk_device *device)
{
    shoclk_status result = write_register(device, SHOCLK_OVERRIDE, 0);

    if (result == SHOCLK_OK)
        device->override_on = false;
    return result;
}

/* the controller's own search, and a search from here if it does not lock */
static shoclk_status recover_lock(struct shoclk_device *device)
{
    unsigned ratio;
    shoclk_status result = wait_for_lock_within(device, SHOCLK_LOCK_WAITS, SHOCLK_SEARCH_WAITS);

    if (result == SHOCLK_OK)
        return shoclk_read_table(device);
    if (result != SHOCLK_TIMEOUT)
        return result;

    /* search again */
    ratio = (unsigned)((device->control & SHOCLK_CTRL_RATIO_MASK) >> 4);
    result = shoclk_search(device, ratio);
    if (result != SHOCLK_OK)
        return result;
    return shoclk_wait_for_lock(device, SHOCLK_LOCK_WAITS);
}

/*
 * The sequencer and the status crossing stop with the reference, so STATUS keeps the state of the
 * moment it stopped. The first change of state shows the return.
 */
static shoclk_status recover_reference(struct shoclk_device *device)
{
    uint32_t i;
    shoclk_status result;

    /* nothing runs in a resting state, and nothing there would show the return */
    if (resting(device->frozen_state)) {
        device->reference_lost = false;
        return SHOCLK_OK;
    }

    /* reference back */
    for (i = 0;; ++i) {
        uint32_t status;
        uint32_t state;

        result = read_register(device, SHOCLK_STATUS, &status);
        if (result != SHOCLK_OK)
            return result;
        state = SHOCLK_STATUS_STATE(status);
        if ((status & SHOCLK_STATUS_LOCK) || state != device->frozen_state)
            break;
        if (i >= SHOCLK_RETURN_WAITS)
            return SHOCLK_REFERENCE_ABSENT;
        wait_once(device);
    }
    device->reference_lost = false;

    /* relock, through a new search if one was cut short */
    result = wait_for_lock_within(device, SHOCLK_RELOCK_WAITS, SHOCLK_SEARCH_WAITS);
    if (result == SHOCLK_OK)
        return shoclk_read_table(device);
    if (result != SHOCLK_TIMEOUT)
        return result;
    return recover_lock(device);
}

shoclk_status shoclk_service(struct shoclk_device *device)
{
    uint32_t status;
    shoclk_status result = read_register(device, SHOCLK_STATUS, &status);

    if (result != SHOCLK_OK)
        return result;

    /* loss of reference */
    if ((status & SHOCLK_STATUS_LOSS_OF_REFERENCE) || device->reference_lost) {
        if (status & SHOCLK_STATUS_LOSS_OF_REFERENCE) {
            result = write_register(device, SHOCLK_STATUS, SHOCLK_STATUS_LOSS_OF_REFERENCE);
            if (result != SHOCLK_OK)
                return result;
            device->reference_lost = true;
            device->frozen_state = SHOCLK_STATUS_STATE(status);
        }
        return recover_reference(device);
    }

    /* loss of lock */
    if (status & SHOCLK_STATUS_LOSS_OF_LOCK) {
        result = write_register(device, SHOCLK_STATUS, SHOCLK_STATUS_LOSS_OF_LOCK);
        if (result != SHOCLK_OK)
            return result;
        return recover_lock(device);
    }
    return SHOCLK_OK;
}
